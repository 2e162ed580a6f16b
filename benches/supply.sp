flaramp supply: quiescent VDD current of the whole IP after a power-up transient
.param vdd=1.2 vout=0.3 cload=1n rline=0
.include ../cells/flaramp.spice
.include ../cells/fa_out.spice
VDD vdd 0 PWL(0 0 2u {vdd})
VSS vss 0 0
VIN insrc 0 {vout}
RIN insrc inp 1k
XDUT vdd vss inp out out out vdd flaramp
.if (rline > 0)
RLINE out line {rline}
.else
VLINE out line 0
.endif
CL line 0 {cload}
* OUTPUT STAGE'S CURRENT
* A copy of fa_out whose V1 and OUT follow the IP's through controlled sources, with its ML held
* off, reads MP's current from nets alone, so the bench runs on the extracted core too.
EV1 v1copy 0 xdut.v1 0 1
EOUT outcopy 0 out 0 1
EVDD vddcopy 0 vdd 0 1
XSENSE vddcopy vss v1copy vss outsense rsense vss vddcopy vss fa_out
VSENSE outsense outcopy 0
.tran 20n 25u
.control
set num_threads=1
run
meas tran idd_avg avg i(VDD) from=23u to=25u
let idd_ua = -idd_avg*1e6
meas tran iq_avg avg i(VSENSE) from=23u to=25u
let iq_ua = iq_avg*1e6
echo "idd_ua = $&idd_ua"
echo "iq_ua = $&iq_ua"
print v(out)
.endc
.end
