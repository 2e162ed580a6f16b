flaramp slew: large steps both ways into {cload}, then the input overdriven to each rail
* Figures (scripts/slew.py): sr_rise_v_per_us, sr_fall_v_per_us, vout_max_v, vout_min_v.
* The whole IP from power-up (VDD from 0 in 10 us) with the input held at 0.15 V through 1 kohm;
* the input source steps to 0.5 V at 30 us and back to 0.15 V at 50 us (10 ns edges), then to
* {vdd} at 70 us and to 0 V at 85 us, where OUT stops at the ends that the buffer reaches; INN
* tied to OUT at the OUT pin; OUT drives {cload} through {rline} (0 here). Saved from 25 us.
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
