# The project's review table

One row for each finding of the design review of the plan (R1-R10, in "Design review of the
flaramp plan"), the row, bench or run that shows it, and its state. Rows named here are in
signoff/flaramp.toml (the project's own rows start with `own_`) or in the locked limits.
States are from the signoff run named in the README's results table (kind models, schematic
with estimated wire loads; nothing is drawn or extracted yet).

| # | finding, in short | fix in this design | shown by | state |
|---|---|---|---|---|
| R1 | an inverting second stage makes ML move with MP | M9's current mirrored by M10/M11 pulls V2 down against the PB source; ML copies the diode M12 | row `own_r1_diml_dv1` (bench gm2dc: dI(ML)/dV1 at the V1 where ML balances MP, every corner) | met at tt, ss_cold, ff_hot (about 1.5-1.8 mS) |
| R2 | the ramp's start transient fails the ramp row at a low UGF | UGF at 1 nF 0.57 MHz at tt; the start transient is set by the damping while OUT sources the ramp's current (see R9) more than by the UGF | rows `ramp_tt`, `ramp`; row `ugf` every corner | `ramp_tt` met (0.326 mV, tt); `ramp` met at every corner (0.330 mV worst, ss_cold); UGF met at every corner (0.44 MHz worst) but under the 0.6 MHz target at tt (0.57) |
| R3 | the local loop outruns the multiplier at 0.15 nF; the OUT-INN probe can't see it | multiplier's pole pair raised (M7/M8 short, 12.8 uA, bleeding); Cp1 sets the local loop's crossing | row `own_r3_local_pm` (bench local: Tian probe in series with Cb, 0.15 nF, every corner); `own_r3_local_pm_100p` printed; loopgain.py takes PM and GM at every crossing | unmet: 41 degrees at tt, unstable at ss_cold (pending) |
| R4 | a fully steered pair starves the mirror; V1 collapses on a large rising step | sinks 2 x the tail; bleeders keep M7/M8 running whatever the pair does | rows `own_r4_rise_300mv`, `own_r5_fall_300mv` (bench settle, 300 mV both ways, 0.15 and 1.5 nF) | rising: met at every corner (3.4 us worst); falling: met at tt, no value at ss_cold 0.15 nF where the output rings (pending); the crossing run is for the next issue |
| R5 | the ramp's reset rests on a weak class-A sink | ML's peak sink = N*I_PB = 6 x Iq; MP sources over 20 x Iq | row `own_r5_fall_300mv` (falling 300 mV at 1.5 nF within 12 us) | met at tt (5.5 us at 1.5 nF); ss_cold 0.15 nF rings (pending, see R3) |
| R6 | DC gain has only two gain nodes; the output stage is weak at 0.15 V, ff_hot | cascoded top mirror (low-voltage cascode), bleeding for the NMOS side's output resistance | row `dc_gain` every corner, 0.15/0.3/0.5 V | met at tt (81.6 dB at 0.15 V), unmet at ff_hot (pending) |
| R7 | an NMOS-sensed start-up can't tell the core is on at ff_hot | PMOS sense (MS1) and PMOS injector (MS3); pull-down gated by PC | row `own_r7_leftover` (bench bias: injector current / I0 at ss_cold and ff_hot, 1 us and 1 ms ramps); planted fault `startup_gate_on_pb` | met (at most 0.01%); the fault is caught |
| R8 | an unnamed line resistance flatters PM | every deck declares {rline} = 0 and senses INN at the OUT pin; loop and local model the line as a 20-section RC ladder when {rline} > 0 | rows `own_r8_line_pm`, `own_r8_line_local_pm` (a Metal3 line 4 um wide and 20.48 mm long, 527 ohm, 0.15 and 1.5 nF, every corner) | unmet: OUT rings at 0.15 nF at every corner and at ss_cold 1.5 nF (pending); met at tt and ff_hot 1.5 nF |
| R9 | the loop was measured only at quiescent, not while OUT sources 35 uA | MP in weak inversion so GmT holds when ML shuts; loop bench takes {iload} | rows `own_r9_pm_35u`, `own_r9_ugf_35u` (bench loop at 1 nF, 35 uA) | met at every corner (53 degrees and 0.38 MHz worst) |
| R10 | budget arithmetic; offset needs large sinks | sinks 18 um2 at gm/I ~ 11, pair 60 um2 | rows `idd`, `offset` | `idd` met (52.6 uA at tt, target 45 missed); `offset` unmet: 7.1 mV sigma, set by M7/M8's mismatch times Gmb/Gm1 (pending) |
