# Design failures met, with cause and fix

Each entry: what failed, why, what was done. "Scratch" figures come from plain ngspice runs of
copies of the cells during design (not kept in the repository); the others name the signoff run.

## First cut, typical corner

1. **Start-up injector stayed on (55% of I0 leaked into the core).** The pull-down on the sense
   node S (four 0.15u/10u NMOS, gates at VDD) sank about 0.6 uA, more than the sensing PMOS's I0,
   so S rested near 0.7 V and the injector MS3 passed 0.31 uA (scratch, tt). Fix: the pull-down's
   gates go to PC, which falls once the core runs, over a diode-connected foot; leftover now
   0.0001% at tt and at most 0.01% at ff_hot (bench bias, signoff sim, both ramps).
2. **NC from a plain diode** put the sinks' drains at 0.13 V at ss_cold (under their knee) and
   0.24 V at ff_hot; a diode over rppd moved with process. Fix: a replica cascode over a triode
   device that tracks the sinks' knee (fa_bias).
3. **Diode-side cascode starved the left branch (11 mV systematic offset).** With a cascode in
   series with the diode M7 and PC from two stacked diodes, two current-setting devices were in
   series on the left: the left NMOS cascode went into triode (Vds 22 mV) and its sink lost
   current (scratch, tt). Fix, in two steps: first no diode-side cascode; then (when a cascode was
   needed for gain) a low-voltage cascode mirror, the diode taken at the composite drain Y, so
   M7 and M8 see the same Vsd whatever PC is.
4. **Local loop unstable at 0.15 nF: OUT oscillated 20 mV peak to peak** (scratch transient, tt,
   first sizes: M7/M8 40u/1u at 4.7 uA, Cp1 2.4 pF). The multiplier's X-Y pole pair,
   sqrt(Gmb/(Rb*Cb*C_Y)), sat near 6-8 MHz with Q about 1.4, under the local loop's crossing
   (about 10 MHz at 0.15 nF): the probe in series with Cb showed |T| = +24 dB at -180 degrees.
   The OUT-INN probe showed PM 19 degrees at a wrong operating point (the transient had not
   settled). Fix: M7/M8 short (l = 0.3u) and at more current (Gmb 180 uS), current bleeding so the
   extra current bypasses the cascodes, and V2's pole raised (below); the local loop's -180
   degree point moved to about 21 MHz.
5. **V2's pole near 7 MHz** (scratch: 33 degrees of lag between V1 and V2 at 11 MHz). M12, ML's
   mirror diode, ran at 0.28 uA, and V2 also carried ML's large gate and the PB source's drain.
   Fix: a small, dense ML (w/l = 25, l = 0.5u) and a larger share of current in M12 (N = 30).
6. **DC gain 81-84 dB, under the 90 dB target** with the NMOS side of the folded cascode at
   11 uA (its output resistance about 5 Mohm; NMOS gm*ro is about 35 in this kit). Fix: the
   bleeders MBL/MBR take about 8 uA of M7/M8's current at D7/D8, so the cascodes and sinks carry
   about 4.5 uA. Still open: 81.6 dB at 0.15 V output, tt (pending; limited now by the PMOS side
   and by ML's output resistance at 0.15 V).
7. **10 mV step overshoot 31-45% at 1.5 nF, and ramp INL 0.82 mV** (signoff sim step and ramp,
   tt, earlier sizes). Cause: the output stage's class-AB has a linear range of about
   I9/gm9/(P-1), a few mV on V1; a 10 mV step into 1.5 nF or the ramp's 34 uA makes OUT source
   more than that and ML shuts (V2 fell from 0.33 to 0.07 V), GmT fell to gm(MP) alone, and the
   loop while sourcing 35 uA had PM 35 degrees (scratch). Fix: MP in weak inversion (80u/0.5u) so
   gm(MP) grows with the current it sources, the boost P = 6 (ML's peak sink 6 x Iq), the tail at
   3 uA, and Cp1 34 um: step 22% at 1.5 nF, ramp INL 0.326 mV, PM 58 degrees at 35 uA (tt).
8. **The loop bench measured a dead circuit (|T| = -138 dB).** ngspice's transient operating
   point (optran) took VDD's PWL value at time 0, so the AC runs saw VDD = 0; a DC-only current
   load also entered it as 0. Fix: after the power-up transient, VDD's PWL is replaced by a
   constant, the load has a constant PWL, and the bench refuses to write data unless the AC
   operating point equals the power-up's end within 20 uV.
9. **A comparison in an ngspice control block read as a redirect** (`if a < b` wrote a file named
   after b). Fix: `lt` and `gt`.

## Closing the corners on the schematic

Scratch figures below come from plain ngspice runs of copies of the cells, with the loop probe
of the loop bench and the same probe in series with Cb for the local loop; the signoff runs are
named where they are used.

10. **Offset sigma 7.1 mV against 4 mV** (first cut, signoff sim offset, tt, 30 samples). The top
    mirror's mismatch reached the input multiplied by Gmb/Gm1 = 4.3 on 3 um2 devices. Fix: Gm1
    raised (tail 12 uA, pair 72/1 um a side), M7 and M8 at 7 um2 with Gmb/Gm1 near 1.5, sinks at
    42 um2. Now 2.03 mV sigma (signoff sim offset, tt, 30 samples).
11. **Local loop 41 degrees at 0.15 nF, ringing at ss_cold** (first cut). The output stage's linear
    replica ratios cut ML off at 1.2 Iq, so the quiescent GmT had to be three times what the ramp
    needs, and the light-load crossing sat at 0.6 of the multiplier's pole pair. Fix: a class-AB
    output stage (fa_out's reference MPR sets V1's rest level R; fa_gm2's NMOS pair MQ/MQR compares
    V1 with R and drives ML through a 1:2 mirror and M12), which gives ML a peak of 13 times its
    quiescent share at a quiescent GmT near 0.3 mS, and a floor source keeps ML and V2 alive
    while OUT sources.
12. **First class-AB draft: phase margin 42 to 48 degrees at 1.5 nF and DC gain 72.9 dB at
    ff_hot, 0.15 V** (scratch, every corner). The local loop crossed at 0.74 MHz at 1.5 nF, under
    the 0.86 MHz GBW, and at ff_hot V1 sat only 0.33 V below VDD, so M7C, M8C and the input pair
    ran out of saturation room; ML (l = 0.5 um) had 1.5 uS/uA of output conductance at 0.15 V.
    Fix: MP denser (12/1 um at 9.4 uA, Vsg 0.42 V at ff_hot), ML longer, and the first stage
    resized below.
13. **Local loop unstable at 0.15 nF after a smaller Cp1** (scratch, tt and ff_hot, M7/M8 at 12 uA
    with Cp1 22 um). Raising Gmb did not move the -180 degree point of the local loop (about
    15 MHz): it is set by the capacitance at Y, about 200 fF effective, of which the wide
    l = 4 um NMOS cascode's drain and M8's gate are the largest parts. Fix: cascodes back to
    24/2 um, M7 and M8 at 20/0.35 um, Cp1 sized from the local loop's margin at ss_cold and
    ff_hot (38 um, now two plates).
14. **PMOS cascodes at l = 1 um for gain cut the local loop's gain margin to 1.3 dB** (scratch,
    tt). M7C's gate capacitance loads D7, inside the multiplier's loop. Reverted to l = 0.5 um.
15. **Half-size M8 with a bleeder on the diode side only: 10 mV of systematic offset** (scratch,
    tt). The bleeder at D7 (Vds near 0.95 V) carried 20% more than the sinks at 0.22 V by its
    output conductance. A cascoded bleeder fixed the balance, but the DC gain gained nothing and
    the phase margin at 1.5 nF fell to 48.9 degrees at ss_cold, so the symmetric mirror was kept.
16. **DC gain 77 to 79 dB at ff_hot, 0.15 V output, over five sizings** (scratch). The NMOS
    devices of this kit give gm/gds near 40 almost whatever their length, so the folded cascode
    gave about 50 dB at ff_hot and the output stage 26 to 28 dB at 0.15 V, where ML sits 6 to
    13 mV above saturation. Fix: the tail raised to 12 uA with the pair scaled (Gm1 up by 1.5,
    about +2.5 dB), Rb (l = 39 um) and Cp1 raised to keep GBW and the local loop's crossing, and
    ML at 48/2 um: 80.6 dB at ff_hot and 80.2 dB at ff_hot with 1.08 V (signoff sim loop). The
    85 dB design target stays missed at ff_hot.
17. **The output stage's quiescent current spans -32% to +45% of typical** (signoff sim supply,
    own_r17_iq: 6.4 uA at ss_cold, 13.5 uA at ff_hot, 9.35 uA at tt). fa_out copies the
    constant-gm bias, whose current is PTAT by design, so that GmT holds over temperature. Not
    fixed: a flatter current would need a second reference; the row is printed and listed.
18. **The ramp line as drawn made the first cut ring at 0.15 nF** (signoff sim loop and local, first-cut cells, rline =
    527 ohm as a 20-section RC ladder). OUT moves 126 mV peak to peak at tt, 88 mV at ss_cold
    and 14 mV at ff_hot in the power-up's last 10 us, and 26 mV at ss_cold with 1.5 nF. At 1.5 nF
    tt the main loop keeps 80.9 degrees and the local loop 124 degrees. Cause: the line's
    resistance hides most of the load from OUT at the local loop's crossing, so the crossing
    moves up into the multiplier's poles (the local loop at 0.15 nF, tt, falls from 41 degrees
    at 0 ohm to 60 degrees at 100 ohm, then -47 at 300 ohm and -62 at 527 ohm). Open: the local
    loop's crossing must be set with the line's resistance in place.

## Benches

19. **The loop and local benches' power-up looked still while OUT rang at 30 MHz.** With the
    ramp line at 0.15 nF, the 20 ns steps of the power-up let gear damp the ring numerically:
    the bench saw 2 nV of movement and printed a phase margin of 94.6 degrees for a circuit
    that rings at 0.13 V peak to peak with 2 ns steps. At ff_hot only the check that the AC
    operating point lands on the power-up's end failed. Fix: both benches step 2 ns at most in
    the power-up (about 21 s a run instead of 7 s at tt). With the finer steps the power-up also
    shows OUT ringing without a line at 0.1 nF (tt, ss_cold) and at ss_cold 0.15 nF 0.5 V,
    where the benches printed margins before (-93.1 degrees for pm, -27.6 for the local loop).
## Drawn core

20. **The first extracted core lost a fifth of its loop bandwidth** (UGF at 1 nF 0.455, 0.370
    and 0.555 MHz at tt, ss_cold and ff_hot, against 0.581, 0.491 and 0.690 MHz on the
    schematic; signoff run of the core with copies of the cells without their CW lines). MT was
    drawn in twelve 20 um fingers, while fa_bias draws its PB units in 5 um fingers, and at
    l = 2u this kit's PMOS gives less current per width in the wider finger: the tail fell from
    12.0 to 9.2 uA (scratch, the schematic with MT at ng = 12). MCL and MCR in 4 um fingers also
    set FL and FR 20 to 30 mV lower than the NC replica intends. Fix: MT in 48 fingers of 5 um,
    as the drawn PB units, and MCL and MCR in the schematic's 12 um fingers; the extracted core
    now gives 0.574, 0.485 and 0.681 MHz.
21. **The extracted core limit-cycled at 9.5 MHz at ss_cold with 1.32 V and 0.15 nF** (crossing
    run, loop and local benches: OUT moved 3.5 mV peak to peak around 0.125 V for a 0.15 V input,
    V1 172 mV; the schematic was still there). The layout's capacitance at X and Y took about 6
    degrees from the local loop, and at 1.32 V the bias runs 15% higher than at 1.08 V, so the
    local loop kept only about 8 dB of gain margin; a start-up transient then set off a large
    swing that the class-AB output's rising GmT sustains. With 150 fF more on V1 the power-up
    ended still, which leaves too little margin for a limit cycle. Fix: Cp1 from 2.2 to 2.6 pF
    (two 28.5 x 30 um plates): the local loop there has 10.4 dB and 68 degrees (signoff sim
    local, extracted). It costs the heavy load: phase margin at 1.5 nF, ss_cold, from 51.9 to
    48.2 degrees and the 10 mV step's overshoot from 19.6 to 23.2%, both within the locked rows
    but outside the 50 degree and 20% targets.
22. **Phase margin 41.6 degrees at 1.5 nF and 30.7% overshoot at the passives crossing** (slow,
    cold transistors with best-case rppd and MIM; crossing run, extracted core). Rs 10% low
    raises every bias current, while Gmb*Rb stays put (constant gm) and the MIM is 10% small,
    so GBW rises by about a fifth but the local loop's crossing at 1.5 nF only by a tenth: the
    non-dominant pole falls under GBW. Not mended: raising Cm and Cp1 together would move GBW
    down at the same light-load margin, but Rb and Cp1 would have to grow in the drawn core;
    listed in signoff/pending.

## Model, pole-zero script and datasheet benches

23. **The local loop's crossing while sourcing 35 uA, third attempt: Cp1 at 2.45 pF** (two
    28.5 x 28.2 um plates, schematic and drawn core alike; signoff sim on the extracted core of
    a copy): the crossing at 1 nF, 0.3 V and 35 uA is 0.889 MHz at tt and 0.851 MHz at ss_cold
    against 0.86 MHz, so ss_cold still misses. The same copy gives 50.7 and 49.6 degrees of
    phase margin at 1.5 nF and 0.15 V (tt, ss_cold), 21.8% overshoot at ss_cold, 1.5 nF,
    0.15 V, and 0.556 MHz UGF at 1 nF, tt, so none of the design targets for phase margin,
    overshoot and UGF is met at every corner either. At the crossing of ss_cold with 1.32 V and
    0.15 nF (crossings configuration) the power-up ends still and the local loop keeps
    68.1 degrees but 9.7 dB of gain margin, against 10.4 dB with 2.6 pF. With the two earlier
    attempts (Cp1 at 2.2 pF, which limit-cycled, and 2.6 pF, which misses at tt and ss_cold)
    the row stays listed, and the design keeps 2.6 pF, since 2.45 pF closes no row or target
    at every corner and gives up light-load margin where item 21 found the limit cycle. As a
    share of each corner's own GBW the crossing is 1.10, 1.22 and 1.01 times at tt, ss_cold and
    ff_hot, so no single Cp1 meets a fixed bound at both the slow and the fast end; a larger
    floor current in ML while sourcing would raise the crossing there but also the light-load
    crossing, which item 21 limits.
24. **The model's first form settled 10 to 14% slower than the transistors** (a Python copy of
    the model's equations at tt and ss_cold, 1.5 nF, against the settle rows' records; scratch).
    A hard clamp on the dominant state's rate, at the large step's mean 20 to 80% slope, slewed
    too slowly at the start and overshot by 5 to 8% where the transistors overshoot 2.6%; at the
    steepest slope it overshot more. A variant that raised the local loop's crossing with the
    output current settled 11 to 44% too fast. Fix: the dominant state is driven through a tanh
    of the error (the input pair's saturation), and each direction's slew rate is fitted to
    the transistors' large step by least squares of the model's own record: 0.6% at tt and
    0.1% at ss_cold (signoff sim model, extracted).
25. **The model's 1% settling at ff_hot is 17% long** (signoff sim model, ff_hot): the model
    rings 17 mV over after the slew against the transistors' 10 mV, and its undershoot
    (3.04 mV) just crosses the 3 mV band, so its settling time jumps by one ring. The model
    keeps the small-signal crossing of the local loop while the output stage sources hundreds
    of uA. Not mended: the locked row compares the model at typical, where it holds; the
    datasheet says where the model can be trusted.
26. **The pole-zero equations miss at 0.15 nF** (bench polezero, schematic, every corner): the
    zero, the local loop's crossing and the pair's damping fall outside 0.67 to 1.5 of the
    fitted values, while GBW agrees within 5%. V2's pole near 6.5 MHz lies close to the light
    load's crossing, above it GmT falls towards gm(MP) alone, and the fit's factors are poorly
    separated there. Not mended: the rows are printed estimates (stretch), and the light-load
    margins are the loop and local benches' own.
27. **The slew bench read a falling edge from its middle at ff_hot** (model bench, ff_hot): the
    first sample inside the 10 ns edge had moved less than the 10 mV edge threshold, so the edge
    started there and the step's levels no longer matched. Fix: an edge runs back to the last
    sample where the input was still (tests/test_slew.py has the case).
28. **Datasheet benches** (signoff sim noise and psrr): a `save` list made `.noise` abort with
    "no data saved", and the rppd noise check's DC-only current source entered the transient
    operating point as 0 (0.03 ohm read). Fix: no save list in the noise deck; the source has a
    constant PWL, as the loop bench's load has.

## The heavy end, the light end and power-down

Scratch figures below come from plain ngspice runs of copies of the cells (schematic, the
project's loop, local, step, ramp and settle decks, the transfer-function fit of
scripts/tfit.py), at tt, ss_cold, ff_hot, the passives crossing (ss, -20 C, 1.08 V, best-case
rppd and MIM) and the crossing of ss_cold with 1.32 V. "Heavy" is the phase margin at 1.5 nF and
0.15 V, "local" the local loop's phase margin and gain margin at 0.15 nF.

29. **V2's pole raised three times alone cut the light-load gain margin from 11.3 to 7.4 dB**
    (tt; M12 at a quarter of ML's current, fa_gm2's tail and mirror scaled by three). Above V2's
    pole GmT falls towards gm(MP), and that had attenuated the local loop at the multiplier's
    pole pair (11 to 15 MHz), which is where its gain margin is set. The local phase margin rose
    from 75 to 86 degrees. Kept, together with item 30.
30. **Capacitance added on V2 (a lower V2 pole) bought 2 to 3 dB of light-load gain margin and
    cost 2 to 5 degrees of heavy phase margin** (0.4 and 1.1 pF). Not adopted.
31. **The multiplier's pole pair, damped: Cb doubled to 3 pF and Rb halved** (same Cm and zero):
    light-load gain margin +4 dB, local phase margin -13 degrees, heavy -1.6 degrees. With V2's
    pole raised (item 29) the two changes together leave the light end where it was, and Cp1
    can come down for the heavy end. Adopted. With Cb at 2.25 pF instead the extracted-like
    crossing of ss_cold with 1.32 V limit-cycled (no loop data written).
32. **Shorter M7 and M8 (l = 0.25 and 0.18 um) improved both loops, but cost 0.7 and 1.9 dB of
    DC gain at ff_hot** (79.4 dB at 0.15 V, 78.7 dB at 1.08 V, under the locked 80 dB). A
    shorter M8 lowers the output resistance at V1 through D8. Reverted to 0.35 um; so did the
    PMOS cascodes M7C and M8C at 16 um (local phase margin +3 to +5.6 degrees, DC gain -0.85 dB)
    and at l = 1 um (DC gain +1.3 dB, local gain margin down to 2.6 dB at ff_hot).
33. **A lower GBW (Cm and Cp1 both raised) gave 60 to 65 degrees at 1.5 nF, but the 10-bit ramp
    into 1.5 nF at ss_cold rose to 0.44 to 0.46 mV.** The ramp's start transient still rings at
    the window's start 1.46 us in, and its decay follows the heavy-load UGF, which is bounded by
    the local loop's crossing there rather than by GBW: at ss_cold it must stay near 0.39 MHz
    or more. Cp1 is therefore set between the ss_cold ramp (2.3 pF: 0.26 mV) and the local loop
    at ff_hot (50.3 degrees at 0.15 nF).
34. **A 14 uA tail with 15 uA sinks limit-cycled after a 300 mV step at 0.1 nF** (crossing of
    ss_cold with 1.32 V, 6 to 7 mV peak to peak; bench lightstep). A fully steered pair left the
    mirror 1 uA (design review R4), and GmT rose 3.9 times on the rising step instead of 1.4.
    Sinks at 16 uA with smaller bleeders mended it but left DC gain at ff_hot and 1.08 V at
    80.5 dB and the ramp at ss_cold at 0.34 mV. The tail stays at 12 uA.
35. **A higher floor current in ML (MPF three and five times) improved the ramp at ss_cold and
    the local loop, but DC gain at ff_hot and 1.08 V fell under 80 dB** (79.8 dB): the class-AB
    control then rests with less current in MQ, which lowers V1-to-V2 gain at quiescent. With
    the 14 uA tail it also limit-cycled at 0.1 nF. Not adopted.
36. **The passives crossing stays the weakest case.** There GBW is 1.31 times that at tt and the
    local loop's crossing 0.87 times: GBW goes as 1/(Rb*Cb) and both passives are low, while
    the bias current, set by Rs, rises less than 1/Rs at slow and cold, so Gmb*Rb and GmT fall
    behind. The crossing over GBW at 1.5 nF is 0.6 there against 0.8 to 1.0 elsewhere (rows
    own_heavy_fu_gbw and the passives configuration); the design keeps the phase margin at
    1.5 nF over 50 degrees there instead.
37. **The light-load gain-margin rule of architecture section 6 is not met** (local loop 6.8 to
    9.4 dB at 0.15 nF against 20*log10 of GmT's peak over its quiescent value, 3.0 to 3.9 times
    on the falling 300 mV step, plus 6 dB, that is 15.6 to 17.8 dB). The class-AB output's
    peak sink, which the ramp's reset needs (R5), raises GmT on every falling step, so no Cp1
    meets the rule and the heavy-end rows at once. No limit cycle follows a 300 mV step at 0.1
    and 0.15 nF at any corner or at the crossing of ss_cold with 1.32 V (bench lightstep, 2 ns
    steps); the rule is printed against the gain margin (goal gm_rule_db) and listed.
38. **Power-down: holding the start-up's sense node S at VDD turns on its pull-down chain**, so
    one branch would draw current with EN low. Found in the power-down circuit's first draft by
    reading its operating point, before any run; the planted fault powerdown_chain_unswitched
    (the chain without its switch) shows the size: 254.5 nA with EN low at tt on the extracted
    copy. Fix: an NMOS switch in series at the foot of the chain, off while EN is low (XMENSD);
    52 nA at tt.

## The drawn core after the rebalance

"Extracted scratch" figures below come from plain ngspice runs of the decks that signoff wrote
for the extracted core (the sign-off run of commit dc8a840, and the check run of `signoff sim
local lightstep` on commit bbb47bb), with the change made in the extracted netlist's copy.

39. **The drawn core limit-cycled at 0.1 nF at ss_cold with 1.32 V** (own_lc_still_1v32: 9.4
    and 8.6 mV peak to peak after the falling and the rising 300 mV step; sign-off run of
    dc8a840), and its power-up rang at ff_hot with 0.1 nF (the loop and local benches wrote no
    loop data). The local loop at 0.1 nF there kept 11 degrees and 1.8 dB (extracted scratch).
    The schematic had held (item 37): the extraction's wiring capacitance alone takes about 10
    degrees from the local loop at 0.15 nF at ff_hot (50.4 without it, 40.8 with it), most of
    it through V1's and NB's coupling to the bias lines (V1 to PB, NB, PC and NC: 19 fF, +5.0
    degrees when left out; NB to SQ, FL, FR and V1: +4.8). Fix: CV2, 0.66 pF from V2 to VSS,
    drawn as two MIM plates left of Cb. V2's pole falls to about 7 MHz (pole-zero script, tt),
    above which ML's share of GmT falls: the light-load gain margin rose 1.5 to 2.2 dB, and no
    limit cycle followed a 300 mV step at 0.1 or 0.15 nF at any corner or at 1.32 V (check run,
    bbb47bb). 0.3 and 0.4 pF still limit-cycled; 0.5 pF (falling step) and 0.75 pF (both steps)
    did not (extracted scratch). The local
    loop's phase margin at 0.15 nF fell from 48.5 to 44.0 degrees at tt and from 41.6 to 40.8
    at ff_hot: own_r3_local_pm is missed, listed.
40. **Cp1 raised on the drawn core mends the local loop at 0.15 nF but breaks the 10-bit ramp
    into 1.5 nF at ss_cold** (extracted scratch, with 0.5 pF on V2): Cp1 times 1.05, 1.1 and
    1.25 gave 44.4, 47.3 and 59.0 degrees at ff_hot, and the ramp 0.381, 0.452 and 0.726 mV
    against 0.35 (0.326 mV at 2.3 pF). The ramp's lag overshoots to 13 mV 0.7 us after the
    ramp starts and has not settled to its 10.3 mV at the window's start (1.46 us); its decay
    follows the heavy-load local crossing, which falls with Cp1. Not adopted.
41. **Decoupling the bias lines** (extracted scratch, ff_hot, 0.15 nF): 1 pF from NC to VSS gave
    +2.9 degrees, 1 and 3 pF from NB +1.9 and +3.2, but 1 pF from PC to VDD cost 7.6 degrees
    (the path through PC, the cascodes' gate line, was not traced), and all four together cost
    2.4. Not adopted: plates of a picofarad on NB and NC need room the
    drawn core doesn't have; the next layout pass can take V1's wiring away from the bias lines
    instead.
42. **At the crossing of ff_hot with 1.32 V and worst-case passives (ff_hot_wp) OUT limit-cycles
    at 0.1 nF after a 300 mV step either way** (16.7 and 15.1 mV peak to peak; `make crossings`
    on bbb47bb, doc/crossings.md), below the specified 0.15 nF, where OUT stays still; the local
    loop at 0.15 nF keeps 31.8 deg and 6.5 dB there. GmT is highest at fast, hot and high supply
    (the PTAT bias, R17). Extracted scratch on that crossing's decks: one more 0.33 pF on V2
    mended the falling step but not the rising one (13.6 mV); a doubled CV2 (1.32 pF) mended
    both and raised the local loop at 0.15 nF to 37.5 deg and 9.2 dB; Cp1 raised 10% mended
    both too (37.7 deg) but breaks the ramp into 1.5 nF at ss_cold (item 40). Not mended in this
    layout: the doubled CV2 needs about 440 um2 of MIM more, and the drawn core has no free
    area over its devices for it; it is listed in signoff/pending for the next layout pass,
    which can widen the core by one plate column.

## Row noise and the light end

"Extracted scratch" below means the extracted netlist of the drawn core of commit 6090d84 with
the schematic's changes made in a copy (device sizes, Rb's bars, Cp1's plates and its series
resistor, CV2's plates), and the reroute modelled by leaving out V1's couplings to PB, PC, NB,
NC and fa_bias's inner nets, and NB's to SQ, FL, FR, D7, D8, OUTC and V1. The noise figures come
from the noise bench on the schematic at tt, 1 kHz to 1 MHz, an estimate from .noise.

43. **M7 and M8 at l = 0.7 um with Rb 1.41 times longer** (the mirror's flicker and Gmb down at
    the same Cm) **broke the local loop at 0.15 nF**: 28.4 deg at ss_cold with 1.32 V, 33.2 deg at
    tt (extracted scratch, 0.5 V), since the larger gate on Y lowers the multiplier's pole pair
    onto the crossing (design review R30). Fix: l = 0.5 um with Rb 1.2 times longer (56 to 61 deg
    in the same runs).
44. **The input pair at l = 3 um (72 um wide, three times the area) raised the noise** from 85.8
    to 100.9 uV and cut DC gain at ff_hot with 1.08 V to 78.9 dB: at 0.25 uA a square the pair
    leaves weak inversion, so Gm1 falls (UGF at 1 nF 0.46 MHz). Fix: 144/1.5 um with 16 fingers a
    device, deeper in weak inversion (82.7 uV, 81.2 dB).
45. **Cp1 in series with 10 kohm lifted the local loop's phase margin at 0.15 nF to 93 to 99
    deg but cut its gain margin to 6.4 dB at ff_hot**, and the power-up at ff_hot with worst-case
    passives rang (extracted scratch): above the series zero V1's impedance stays resistive, so
    the loop gain stops falling before the multiplier's pole pair. 2 and 4 kohm raised both
    margins (57 to 60 deg and 13.6 to 17 dB at 2 kohm, 67 to 70 deg and 15 to 19 dB at 4 kohm);
    about 5 kohm is kept, and the phase margin at 1.5 nF moved by less than 0.2 deg.
46. **The 10-bit ramp into 1.5 nF at ss_cold rose to 0.366 mV** (against 0.35) once M7 and M8 were
    longer (extracted scratch): Gmb fell, and with it the local loop's crossing at heavy load.
    Cp1 at 0.9 times (2.1 pF), which the series resistor's margin at the light end now allows,
    gave 0.237 mV; a shorter Rb instead (1.1 times) gave 0.385 mV.
47. **With CV2 at 0.66, 1.32 and 1.98 pF OUT limit-cycled at 0.1 nF after the falling 300 mV
    step** (extracted scratch with the changes above: 8 to 16 mV peak to peak at ff_hot, at ff_hot
    with worst-case passives and at ss_cold with 1.32 V; schematic at tt and ff_hot too), while
    the local loop at 0.15 nF kept 55 to 63 deg. The falling step's peak sink raises GmT about 3
    times, and with Cp1's series resistor the loop's gain above its zero falls more slowly.
    CV2 at 2.64 pF mended every step in that model, which lowers V2's pole, so that ML's share
    of GmT falls earlier (the local loop at 0.15 nF 65 to 68 deg, the phase margin at 1.5 nF at
    the passives corner 55.3 deg).
48. **The redrawn core limit-cycled at 0.1 nF after the falling step all the same** (13.0 mV
    peak to peak at ff_hot with worst-case passives, 6.4 mV at ss_cold with 1.32 V; `signoff sim`
    lightstep on the extracted core with CV2 at 2.64 pF and Cp1 at 2.1 pF). The reroute took
    about 70 fF off V1 (96 to 27 fF of wiring), more than the model of item 47 did, so the local
    loop ran faster at light load; its own power-up at 0.1 nF rang at ff_hot with worst-case
    passives. On copies of the extracted netlist: CV2 doubled again still rang at ff_hot with
    worst-case passives (8.5 mV); Cp1's series resistor at 3 or 7 kohm did not help; Cp1 1.3
    times (2.7 pF) ended it but took the ramp into 1.5 nF to 0.47 to 0.48 mV and the phase margin
    at 1.5 nF at the passives corner to 49.7 deg. Fix: Cp1 at 2.4 pF with CV2 at 4 pF (four
    plates of 17.9 by 37.2 um): no limit cycle, the local loop at 0.1 nF 84 deg with 8.7 dB of
    gain margin at ff_hot with worst-case passives, the ramp into 1.5 nF within 0.29 mV at
    ss_cold, the passives corner and the ff_hot crossing, and 50.2 deg at 1.5 nF at the passives
    corner; the overshoot there stays at about 21.5%. That redrawn core is commit d172f09; it
    was not adopted (item 50) and commit 6c07a03 returns to the core of commit 6090d84.
49. **The bias filter on NB and PB met the noise budget on the schematic but was not adopted.**
    The filter (450 kohm of rppd into about 11 pF on NB and 7.5 pF on PB, MOS capacitors with MIM
    over them, corners of 28 to 40 kHz; a bypass across each resistor held by a one-shot charged
    by I0/20 from EN's rise or from the core's start, and a boost that charges NB's capacitor
    eight times faster while the bypass is on) took fa_bias's share from 61 to 6.5 uV and the
    output noise from 1 kHz to 1 MHz at tt from 82.7 to 58.1 uV (schematic). Two faults stopped
    it: the MOS capacitors' gate leakage through 450 kohm offsets the filtered lines by 0.4 mV
    at tt and 2 mV at ff_hot and settles with a 5.5 us time constant once the bypass opens, so
    OUT still drifted by 6 to 15 uV in the light-step bench's window (own_lc_still, 10 uV) and
    the local bench's power-up at ss_cold moved 1.6 mV in its last 4 us (the one-shot ends at
    17.6 us there); a one-shot half as long, with or without the resistors halved, left NB
    unsettled when the bypass opened and OUT moved 13 to 42 uV. And the filter needs about 4,400
    um2 of devices besides its MIM, which the drawn core could not hold within 12,000 um2 (about
    12,950 um2 in the layout that was planned). The next attempt needs capacitors without gate
    leakage on the filtered side (MIM alone, or MOS capacitance on the unfiltered side of a
    smaller resistor) and a bypass whose end the benches' power-ups see settled.
50. **The redrawn core missed the locked model row: 21.1% at tt** (full sign-off run of the tree
    of commit d172f09, against 0.33% before). Every other locked row was met, the local loop at
    0.15 nF kept 77 to 78 deg at the three corners over the output range (13 to 17.7 dB of gain
    margin), OUT stayed still after every 300 mV step at 0.1 and 0.15 nF, the first four of the
    10 samples at ff_hot kept 77.1 to 78.7 deg (the others were not read before the run folder
    was reused), the passives corner met all but the overshoot (21.5%), and the ff_hot crossing
    with worst-case passives met its three rows (signoff/flaramp_ffwp.toml). The transistors settle the 300 mV step into 1.5 nF in 2.24 us
    with a 2.9 mV overshoot, just inside the 3 mV band, while the model, whose loop gain is
    fitted to 0.03 dB and 0.26 deg, overshoots by 6.6 mV after its slew and settles in 2.71 us.
    Runs of the model bench on copies of that extracted netlist tie it to M7 and M8 at
    l = 0.5 um: back at 0.35 um (Rb as before) the error is 2.2%, while CV2 at 0.4 or 0.66
    times, Cp1's series resistor left out or the input pair at 72/1 um leave it at 18 to 20%.
    Neither a wider tanh knee (it only trades against the fitted slew rate) nor a softer limiter
    (x/(1 + |x|^p)^(1/p), p = 1 to 2: the slew record fits to 1.1 mV rms instead of 2.8 mV, but
    the model settles in 2.73 to 2.83 us) mends it: the model's recovery from slewing follows its
    small-signal step, whose overshoot at 1.5 nF is 13.6%, while the transistors with the longer
    mirror recover with less. Not mended in this issue: the model needs a large-signal recovery
    of its own before the mirror's length can change.
