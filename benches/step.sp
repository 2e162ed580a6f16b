flaramp step: overshoot of a 10 mV input step at {vout} into {cload}
* Figure (scripts/overshoot.py): overshoot_pct, and the step's direction.
* The whole IP from power-up (VDD from 0 in 2 us) with the input held at {vout}; at 12 us the
* input source steps up by 10 mV with 10 ns edges, through 1 kohm; INN tied to OUT at the OUT
* pin; OUT drives {cload} through {rline} (0 here). Saved from 9 us, 2 ns steps at most; the
* run ends 10 us past the step.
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
tran 2n 22u 9u 2n
wrdata step.dat v(insrc) v(out)
.endc
.end
