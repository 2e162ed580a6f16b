flaramp ramp: the whole IP from power-up follows a 10-bit ramp into {cload}
.param vdd=1.2 cload=1n rline=0
VDD vdd 0 PWL(0 0 2u {vdd})
VSS vss 0 0
VIN insrc 0 PWL(0 0.15 15u 0.15 25.24u 0.5)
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
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(insrc) v(out)
tran 2n 29u 13u 2n
wrdata ramp.dat v(insrc) v(out)
.endc
.end
