flaramp settle: 1% settling of a large input step into {cload}
.param vdd=1.2 cload=1.5n rline=0 vstart=0.175 vend=0.475
VDD vdd 0 PWL(0 0 2u {vdd})
VSS vss 0 0
VIN insrc 0 PWL(0 {vstart} 12u {vstart} 12.01u {vend})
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
tran 5n 32u 9u 5n
wrdata step.dat v(insrc) v(out)
.endc
.end
