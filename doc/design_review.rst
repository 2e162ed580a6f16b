Design review table
===================

The design review of the plan found R1-R10, the review of the first cut found R11-R23, and the
review of the plan beyond the specification found R24-R28, and the review of the row-noise and
light-end plan found R29-R33 (the project's design review document, sections "Design review of
the flaramp plan", "Review of the first cut", "Review of the plan beyond the specification" and
"Review of section 8"). R24-R27 are the ramp DAC's (architecture section 7), which is not
built yet. Each finding is listed with the case that failed, its severity, the fix in
this design, and the row or run that shows it. Rows starting with ``own_`` are the project's
own rows in signoff/flaramp.toml; the others are the locked rows. States are those of the
signoff run named in the README's results table, on the extracted netlist of the drawn core
unless a row says otherwise.

Severity: *high* breaks a locked row at some corner, *medium* breaks a design target or a row
the specification does not lock, *low* is a matter of method or style.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 30 22 14

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - shown by
     - state
   * - R1
     - inverting second stage: V1 to OUT cancels, every corner
     - high
     - one inversion between V1 and ML: MQ's current, mirrored into M12, raises V2 as V1 rises
     - ``own_r1_diml_dv1`` (bench gm2dc, every corner)
     - met, 155 to 211 uS
   * - R2
     - ramp start transient at a low UGF, 1 nF
     - high
     - GBW about 0.78 MHz; the class-AB output keeps GmT while OUT sources the ramp
     - ``ramp_tt``, ``ramp``, ``ugf``
     - met, 0.100 mV worst at 1 nF; UGF 0.456 MHz worst
   * - R3
     - local loop past the multiplier's poles at 0.15 nF
     - high
     - Cp1 sets the crossing; CV2 (0.66 pF on V2) keeps the light-load gain margin, since above V2's pole ML's share of GmT falls
     - ``own_r3_local_pm``, ``own_r3_local_gm`` (probe between OUT and OUTC), ``own_lc_still``, ``own_lc_still_1v32``, ``pm``, ``gm_150p``
     - missed: 44.0 degrees at tt and 40.8 at ff_hot (46.3 at ss_cold), 8.0 dB of gain margin at least, no limit cycle at any corner; three attempts recorded (doc/failures.md, items 39 to 41), listed
   * - R4
     - a fully steered pair starves the mirror on a rising step
     - high
     - sinks 14 uA against a 12 uA tail, bleeders keep M7 and M8 running
     - ``own_r4_rise_300mv``, ``own_r5_fall_300mv``; the crossing run
     - met, 2.98 us rising worst
   * - R5
     - the ramp's reset rests on a class-A sink
     - high
     - ML's peak is 13 times its quiescent share (MQ takes all of its tail); the model has a slew rate for each direction, fitted to the transistors' large steps
     - ``own_r5_fall_300mv`` (falling 300 mV, 0.15 and 1.5 nF); bench ``model`` (prints model_sr_rise_v_per_us and model_sr_fall_v_per_us at every corner)
     - met, 6.54 us worst
   * - R6
     - two gain nodes only; output stage weak at 0.15 V, ff_hot
     - high
     - cascoded top mirror with bleeders, ML at l = 2 um, tail raised to 12 uA
     - ``dc_gain`` every corner
     - met, 81.3 dB worst (85 dB target missed, listed)
   * - R7
     - NMOS-sensed start-up can't tell the core is on at ff_hot
     - high
     - PMOS sense and PMOS injector
     - ``own_r7_leftover``; planted fault ``startup_gate_on_pb``
     - met, 0.001% worst; fault caught
   * - R8
     - an unnamed line resistance flatters the phase margin
     - medium
     - {rline} 0 for locked rows; own rows behind a Metal3 line modelled as a 20-section RC ladder, its length and load both set by the column count
     - ``own_r8_line_pm``, ``own_r8_line_pm_short``, ``own_r8_line_local_pm``, ``own_r8_line_local_pm_short``; ``own_map_edge`` and the stability map (make stability-map)
     - met; the map's region (up to 1 kohm, 0.1 to 1.5 nF) is in the datasheet
   * - R9
     - loop measured only at quiescent
     - high
     - loop and local benches with 35 uA sourced at 1 nF
     - ``own_r9_pm_35u``, ``own_r9_ugf_35u``, ``own_r9_local_ugf_35u``
     - met: 63.9 degrees, 0.462 MHz and the local crossing 0.947 MHz worst
   * - R10
     - budget arithmetic; offset needs large sinks
     - medium
     - sinks 42 um2, pair 72 um2 a side
     - ``idd``, ``offset``
     - met, 66.2 uA and 2.27 mV sigma
   * - R11
     - local loop's crossing at 0.6 of the pole pair; OUT limit-cycles at ss_cold, 0.15 nF
     - high
     - class-AB output lowers the quiescent GmT; crossing about 5 MHz against the local loop's -180 degree point near 15 MHz
     - ``pm``, ``step`` (fails if OUT is not still), ``own_r3_local_pm``, ``own_lc_still``, ``own_lc_still_1v32``; the crossing run
     - met at every corner and at ss_cold with 1.32 V: the limit cycle that the drawn core showed there at 0.1 nF was mended by CV2 (doc/failures.md, item 39); at the crossing of ff_hot with 1.32 V and worst-case passives OUT still limit-cycles at 0.1 nF, below the specified load, and is still at 0.15 nF (doc/crossings.md; item 42, listed)
   * - R12
     - V1 leaves M8 and M8C no room at ff_hot
     - high
     - MP denser (Vsg 0.42 V at ff_hot), PC replica sized to M7C and M8C
     - ``dc_gain``, ``own_r12_dc_gain_1v08``
     - met, 80.3 dB at ff_hot and 1.08 V
   * - R13
     - offset 7.1 mV from the top mirror's Gmb/Gm1 = 4.3
     - high
     - Gm1 raised, Gmb/Gm1 near 1.5, M7 and M8 at 7 um2
     - ``offset`` (30 samples)
     - met, 2.27 mV sigma at tt, 2.23 and 2.31 mV at ss_cold and ff_hot
   * - R14
     - thin margins at typical before extraction
     - medium
     - margins designed on the schematic, then measured on the extracted core
     - ``ramp_tt``, ``step``, ``settling`` on the extracted core
     - met, 0.063 mV, 14.6% and 2.83 us at tt
   * - R15
     - leftover current read from device probes, lost after extraction
     - medium
     - read from nets through bench-side sense copies
     - ``own_r7_leftover`` on the extracted core
     - met
   * - R16
     - local bench wires the blocks apart
     - medium
     - Cb's return on its own pin OUTC, probe between OUT and OUTC on the top cell
     - ``own_r3_local_pm`` on the extracted core
     - met
   * - R17
     - fa_gm2's NB unused; output quiescent current never shown
     - low
     - NB biases MQ's tail; sense copy of fa_out in the supply bench
     - ``own_r17_iq`` (printed)
     - printed: -31% to +43% of typical (6.42 and 13.4 against 9.37 uA), outside the plan's 30% (listed)
   * - R18
     - cell headers and paragraph comments
     - low
     - headers removed, a short reason beside each device, section labels in capitals
     - reading cells/
     - done
   * - R19
     - ML cut off at 1.2 Iq of source current
     - high
     - class-AB pair MQ/MQR against fa_out's reference R, with a floor source at V2
     - ``own_r9_local_ugf_35u``, ``ramp``, ``step``
     - met: the local crossing while sourcing is 0.947 MHz worst (ss_cold) against 0.86
   * - R20
     - headroom rule that can never hold
     - medium
     - rule taken as saturation room; MP made denser rather than shifted
     - ``dc_gain`` at ff_hot, ``own_r12_dc_gain_1v08``
     - met
   * - R21
     - offset rule on Gmb/Gm1 alone; pole pair lowered by a larger M8
     - medium
     - pair recomputed with M8's gate in C_Y; offset as the top mirror's share
     - ``offset``, ``own_r3_local_pm``; ``own_pz_fp3`` (bench polezero: the pair from the equations with M8's gate in C_Y, against ngspice)
     - met
   * - R22
     - 70 uA cannot raise every pole to 3x the crossing
     - medium
     - crossing set from the poles the supply buys, with the class-AB floor
     - ``own_r3_local_pm``, ``idd``
     - idd met (66.2 uA); the local loop's phase margin at 0.15 nF missed (see R3)
   * - R23
     - ramp INL at the passives crossing
     - medium
     - class-AB output; INL target 0.28 mV; the passives corner run in CI (signoff/flaramp_passives.toml)
     - ``ramp`` rows, ``own_ramp_load``, ``own_ramp_1n``; ``pas_ramp``, ``pas_ramp_1n``; the crossing run (doc/crossings.md)
     - met at the locked corners (0.100 mV at 1 nF, 0.315 mV at 1.5 nF worst); at the passives corner 0.189 mV at 1 nF, met, and 0.388 mV at 1.5 nF, missed (listed)
   * - R24
     - DNL at a major carry counted the MSB unit's mismatch alone, and only at x1
     - high
     - the ramp DAC's (architecture section 7): sigma(DNL) = sqrt(32*31) sigma_unit, units of about 120 um2; not built yet
     - DNL rows at x1 and x4 with 30 samples (not written yet)
     - not built; listed in signoff/pending (fd_unit, fd_bin, fd_dac, ramp_dac_dnl)
   * - R25
     - the noise row's limit set against the buffer's LSB, and failing on the plan's own estimate
     - medium
     - device groups' shares first, then sizing; the buffer's output noise from 1 kHz to 1 MHz printed against 26 uV rms (a tenth of the ramp generator's LSB at x1); the chain's row at x1 and x4 waits for the DAC
     - ``own_noise_1k_1m`` (printed, an estimate from .noise); the datasheet's share table
     - printed: 88.7 uV at tt against 26 uV, an estimate (listed); the chain's row waits for the DAC (listed)
   * - R26
     - fd_ctl's DVDD-level outputs drive PMOS gates on VDD
     - high
     - the ramp DAC's: a level shifter on VDD for every fd_ctl output that reaches a VDD gate; not built yet
     - bias, offset and supply rows at both supply crossings (not written yet)
     - not built; listed in signoff/pending (fd_ctl, fd_unit, ramp_dac_supply_crossing)
   * - R27
     - a gain change and the wake-up wait on the reference's noise filter
     - medium
     - the ramp DAC's: the filter's resistor bypassed for a fixed time after EN rises and after a gain change, READY raised only then; not built yet. The buffer's own wake-up is shown: EN rising to OUT within 1% of 0.3 V into 1.5 nF
     - the first ramp after a wake-up and after a gain change (not written yet); the buffer's ``own_pd_wake``
     - not built (listed); the buffer's wake-up to a 0.3 V input is met, 6.45 us worst
   * - R28
     - CI over the specification's 30-minute aim on a two-core machine
     - medium
     - the longest runs shortened (power-ups, the offset's transients, the light-load steps); the DAC's code sweeps will be make targets
     - the CI run's user time, in each closing note
     - met in the runs of 8514f03: 123.8 CPU minutes (user time) for signoff/flaramp.toml and 5.4 for signoff/flaramp_passives.toml; the whole CI run's user time is given in each closing note
   * - R29
     - Rb's white noise is a floor of the technique: sqrt(4kT*Rb)*Gmb/Gm1 at the input, at least 4kT*(1 + Cm/Cb)/Gm1 in power
     - medium
     - Rb counted as a floor; Gmb lowered as far as the zero and Gmb/Cb allow (M7/M8 at l = 0.5 um, Rb about 73 kohm); Gm1 raised inside the same current by a wider pair in deeper weak inversion
     - the noise bench's rb_uv beside rb_formula_uv (schematic, datasheet); ``own_noise_60``, ``own_noise_1k_1m``
     - Rb's share and its formula printed by the noise bench on the schematic (39.0 against 41.2 uV at tt); the output noise 88.7 uV against 60, missed (listed, with three recorded attempts)
   * - R30
     - a longer M7/M8 runs out of saturation room, and a larger M8 lowers the multiplier's pair onto the local loop's crossing
     - medium
     - M7/M8 at l = 0.5 um with the same width was drawn (commit d172f09) and kept DC gain at ff_hot with 1.08 V at 81.2 dB, but not adopted: the model's large-signal recovery no longer followed the transistors (doc/failures.md, item 50); 0.7 um broke the local loop at 0.15 nF (item 43)
     - ``own_r12_dc_gain_1v08`` and ``dc_gain`` at ff_hot; ``own_r3_local_pm``; the noise shares
     - this core keeps M7/M8 at 0.35 um: ``own_r12_dc_gain_1v08`` met (80.26 dB)
   * - R31
     - a bias filter slow enough for the noise budget breaks the 20 us wake-up
     - medium
     - the filter's resistors bypassed by a one-shot after EN rises and while the core starts; designed and run on the schematic, not adopted in this core (gate leakage of its MOS capacitors left OUT drifting past own_lc_still's 10 uV, and its area did not fit; doc/failures.md, item 49)
     - ``own_pd_wake``, ``own_pd_pulse``, ``startup`` (the schematic runs of item 49); the noise rows
     - not built in the drawn core; listed in signoff/pending (bias_filter)
   * - R32
     - the light end's mend (CV2, the reroute) costs the heavy end at the passives corner
     - high
     - CV2, Cp1, its series resistor and the reroute chosen in one sweep on copies of the extracted netlist that held the passives corner's rows and the ff_hot crossing with the local loop, then once more on the redrawn core (doc/failures.md, items 45 to 48); the ff_hot crossing with worst-case passives is a corner of its own in CI (signoff/flaramp_ffwp.toml)
     - ``own_r3_local_pm`` at 0.15 to 0.5 V, ``own_lc_still``, ``own_lc_still_1v32``, ``own_mc_local_pm``; ``pas_*``; ``wp_*``
     - this core: ``own_r3_local_pm`` (39.7 deg worst), ``own_mc_local_pm`` (34.4 deg) and the ``wp_*`` rows missed, listed; the redrawn core of commit d172f09 met them all but missed the locked model row (items 48 and 50)
   * - R33
     - the section's parts don't fit the area left
     - low
     - a floorplan tally before the layout pass (README, "Drawn core"), the budget at 12,000 um2
     - the core area that signoff reports (flaramp.area_um2)
     - this core 5946 um2; the redrawn core of commit d172f09 9849 um2 without the bias filter; the filter's layout was planned at about 12,950 um2 and not drawn
   * - R34
     - wake-up quoted for any input; the deck wakes to 0.3 V
     - low
     - documents name the 0.3 V input; higher inputs take longer
     - ``own_pd_wake``
     - met at 0.3 V; no row at 0.5 V
