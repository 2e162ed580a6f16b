flaramp settle: 1% settling of a large input step into {cload}
* Figure (scripts/settle.py): t_settle_us, and the step's direction.
* The whole IP from power-up (VDD from 0 in 2 us) with the input held at {vstart}; at 12 us the
* input source steps to {vend} with 10 ns edges, through 1 kohm; INN is tied to OUT at the OUT
* pin; OUT drives {cload} through {rline} (0 here). The locked row steps 0.175 -> 0.475 V; the
* project's rows also step back down (the ramp's reset) and load 0.15 nF. Saved from 9 us; the
* run ends 20 us past the step.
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
