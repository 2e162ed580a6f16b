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

## Still unmet (also in signoff/pending)

10. **Offset sigma 7.1 mV against 4 mV** (signoff sim offset, tt, 30 samples). The top mirror's
    mismatch is amplified by Gmb/Gm1 = 180/43: M7/M8 are 3 um2 (chosen small for the multiplier's
    pole pair); the bleeders and sinks add about 2.5 mV each. Planned: larger M7/M8 and bleeders
    within the pole-pair budget, or less Gmb/Gm1.
11. **Local loop PM 41 degrees at 0.15 nF** (against 45; signoff sim local, tt). Cp1 was cut from
    37 to 34 um to bring the ramp's INL under 0.35 mV; at 37 um the local loop had 51 degrees and
    the ramp 0.353 mV. At 0.1 nF (printed row) the local loop is unstable.
12. **Supply 52 uA against the 45 uA target** (within the 80 uA limit): M7/M8 at 12.8 uA for the
    multiplier's speed, and the bleeders.

## Drawn core

13. **The first extracted core lost a fifth of its loop bandwidth** (UGF at 1 nF 0.455, 0.370
    and 0.555 MHz at tt, ss_cold and ff_hot, against 0.581, 0.491 and 0.690 MHz on the
    schematic; signoff run of the core with copies of the cells without their CW lines). MT was
    drawn in twelve 20 um fingers, while fa_bias draws its PB units in 5 um fingers, and at
    l = 2u this kit's PMOS gives less current per width in the wider finger: the tail fell from
    12.0 to 9.2 uA (scratch, the schematic with MT at ng = 12). MCL and MCR in 4 um fingers also
    set FL and FR 20 to 30 mV lower than the NC replica intends. Fix: MT in 48 fingers of 5 um,
    as the drawn PB units, and MCL and MCR in the schematic's 12 um fingers; the extracted core
    now gives 0.574, 0.485 and 0.681 MHz.
