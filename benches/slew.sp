flaramp slew: large steps both ways into {cload}, then the input overdriven to each rail
.param vdd=1.2 cload=1.5n rline=0
VDD vdd 0 PWL(0 0 10u {vdd})
VSS vss 0 0
VIN insrc 0 PWL(0 0.15 30u 0.15 30.01u 0.5 50u 0.5 50.01u 0.15 70u 0.15 70.01u {vdd} 85u {vdd} 85.01u 0)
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
tran 5n 100u 25u 5n
wrdata slew.dat v(insrc) v(out)
.endc
.end
