flaramp offset: input offset of one mismatch sample at {vout}
.param vdd=1.2 vout=0.3 cload=1n rline=0
VDD vdd 0 PWL(0 0 2u {vdd})
VSS vss 0 0
VIN insrc 0 {vout}
RIN insrc inp 1k
XDUT vdd vss inp out out out vdd flaramp
.include ../cells/flaramp.spice
.if (rline > 0)
RLINE out line {rline}
.else
VLINE out line 0
.endif
CL line 0 {cload}
.control
set num_threads=1
save v(out) v(inp)
tran 20n 20u
let vd = v(out) - v(inp)
meas tran vos_avg avg vd from=18u to=20u
let vos_mv = vos_avg*1e3
echo "vos_mv = $&vos_mv"
.endc
.end
