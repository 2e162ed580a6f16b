flaramp supply: quiescent VDD current of the whole IP after a power-up transient
* VDD ramps from 0 in 10 us; the input is held at {vout} through 1 kohm; OUT drives {cload}
* through the declared line resistance {rline} (0 for every locked row); INN is tied to OUT at
* the OUT pin. idd_ua is the average VDD current over the last 2 us of a 60 us run.
.param vdd=1.2 vout=0.3 cload=1n rline=0
.include ../cells/flaramp.spice
VDD vdd 0 PWL(0 0 10u {vdd})
VSS vss 0 0
VIN insrc 0 {vout}
RIN insrc inp 1k
XDUT vdd vss inp out out out flaramp
.if (rline > 0)
RLINE out line {rline}
.else
VLINE out line 0
.endif
CL line 0 {cload}
.tran 20n 60u
.control
set num_threads=1
run
meas tran idd_avg avg i(VDD) from=58u to=60u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
print v(out)
.endc
.end
