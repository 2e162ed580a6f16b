flaramp step: overshoot of a 10 mV input step at {vout} into {cload}
.param vdd=1.2 vout=0.3 cload=150p rline=0
VDD vdd 0 PWL(0 0 2u {vdd})
VSS vss 0 0
VIN insrc 0 PWL(0 {vout} 12u {vout} 12.01u {vout+0.01})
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
* Steps of 2 ns at most, because overshoot.py takes the largest sample without interpolating.
tran 2n 22u 9u 2n
wrdata step.dat v(insrc) v(out)
.endc
.end
