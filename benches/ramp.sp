flaramp ramp: the whole IP from power-up follows a 10-bit ramp into {cload}
* Figures (scripts/ramp_inl.py): inl_mv (worst deviation from the best straight line while the
* input lies between 0.2 and 0.45 V), gain_err_pct, lag_mv.
* VDD from 0 in 2 us; the input is held at 0.15 V, then at 15 us ramps to 0.5 V in 10.24 us
* (34.2 mV/us) through 1 kohm; INN tied to OUT at the OUT pin; OUT drives {cload} through
* {rline} (0 here). Saved from 13 us, 2 ns steps at most.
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
