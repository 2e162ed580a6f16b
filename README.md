# flaramp

flaramp is a micropower unity-gain buffer for the shared ramp line of a single-slope column ADC,
on IHP SG13G2 (sg13_lv devices, rppd, cap_cmim). It drives 0.15 to 1.5 nF from a 1.08-1.32 V
supply over an output range of 0.15 to 0.5 V, with a unity-gain bandwidth of at least 0.25 MHz
into 1 nF, and stays stable across the whole load range with embedded capacitor-multiplier
compensation (ECMC): the compensation capacitor is multiplied inside the first stage's top
mirror, so no large passive is needed. There is no trim; the IP biases itself, and a power-down
input EN turns every branch off and restarts the bias through its own start-up.

Every block is in transistors (hand-written SPICE), and the whole amplifier is drawn as one cell
by a Magic Tcl script (layout/flaramp.tcl) from the kit's device generators: 0.0059 mm2, DRC
clean in the kit's deck and matched by LVS, with a LEF abstract (`make lef`) that a floorplan
places. Every row of the sign-off but the pole-zero
comparison and one DC sweep of the second stage is judged on that cell's extracted netlist at
the three corners, and the phase margin, step and ramp rows also at the passives crossing (slow,
cold, 1.08 V, best-case rppd and MIM), a corner of the project's own. A timed real-number
SystemVerilog model
(model/flaramp.sv) takes its parameters from the block benches at each corner, and a script
compares the compensation's pole-zero equations with ngspice. The datasheet is
[doc/datasheet.md](doc/datasheet.md); what is not met is in `signoff/pending`.

The buffer itself has no logic, so it has no logic bench, no OpenROAD flow and no logic fault;
those come with the ramp generator in front of it, which is not built yet (signoff/pending).

## Block diagram

```
            VDD ──────────┬───────────────┬───────────────┬─────────────┐
                          │               │               │             │
   INP ──►┌─────────────┐ │ V1 (dominant) │               │      MP ◄───┤ (PMOS, gate V1)
   INN ──►│ fa_gm1       ├─┴───────────────┼──► fa_gm2 ────┼─► V2 ─► ML  │ (NMOS, gate V2)
          │ folded       │   ▲ ECMC:       │  current      │   fa_out    ├──► OUT ──┬── line
          │ cascode,     │   │ Cb, Rb,     │  mirror       │  push-pull  │          │ 0.15..1.5 nF
          │ PMOS pair    │   └ M7/M8 ◄──── Cb ◄───────────┼─────────────┼──────────┘
          └─────▲────────┘                                 │
                │ NB NC PB PC                              │
          ┌─────┴────────┐                                 │
          │ fa_bias      │ beta multiplier + start-up ─────┘
          └──────────────┘
   INN is tied to OUT at the OUT pin (unity gain); benches break the loop there.
```

| cell | file | what it is |
|---|---|---|
| fa_bias | cells/fa_bias.spice | beta multiplier in weak inversion (K = 8, Rs about 150 kohm rppd, I0 about 0.5 uA), PMOS-sensed PMOS-injecting start-up, NB/PB units, replica cascode biases NC and PC; EN's inverter and the switches that hold PB, PC and S at VDD and NB, NC at VSS while EN is low |
| fa_gm1 | cells/fa_gm1.spice | folded cascode, PMOS pair (12 uA tail) in its own well, sinks 14 uA; ECMC in the low-voltage-cascoded top mirror M7/M8 (Rb about 61 kohm from Y to X, Cb 3 pF from X to OUTC, Cm = (Gmb*Rb - 1)*Cb about 38 pF); bleeders at D7/D8; Cp1 2.3 pF on V1 |
| fa_gm2 | cells/fa_gm2.spice | current-mirror second stage with the class-AB control: the NMOS pair MQ/MQR compares V1 with the output stage's reference R, MQ's current goes 1:2 into ML's mirror diode M12, which runs at a quarter of ML's current; CV2 (0.66 pF MIM from V2 to VSS) sets V2's pole near 7 MHz, above which ML's share of GmT falls, for the local loop's gain margin at light load; a floor source keeps ML and V2 alive while OUT sources |
| fa_out | cells/fa_out.spice | push-pull output: MP on V1 (12 x MPR), ML on V2 (4 x M12); its own reference MPR sets R, V1's rest level, so the quiescent current (9.3 uA at tt) is set by device ratios; ML's peak sink is 13 times its quiescent share; the switches that hold V1 at VDD, V2 at VSS and pull OUT to VSS while EN is low |
| flaramp | cells/flaramp.spice | the top, ports VDD VSS INP INN OUT OUTC EN; INN and OUTC (Cb's return) are joined to OUT at the IP's boundary |

The top-level ports:

| port | what it is | range |
|---|---|---|
| VDD, VSS | supply and ground | 1.08 to 1.32 V |
| INP | ramp input | 0.15 to 0.5 V |
| INN | feedback input, tied to OUT at the pin | |
| OUT | ramp line driver | 0.15 to 0.5 V into 0.15 to 1.5 nF |
| OUTC | Cb's return, tied to OUT at the pin | |
| EN | power-down input, high to enable: CMOS levels, drives gates only | VSS to VDD |

With EN low every bias branch is off, the start-up is held off, MP and ML are off and OUT is
pulled to VSS through an NMOS switch; EN rising restarts the bias through the same start-up as a
supply ramp.

All cells are hand-written, with the reason for each size beside the device. The layout script
is hand-written too; doc/plots/layout.png is generated from its GDS by layout/plot_layout.py.
Design notes are in doc/: design_review.rst (the design review's findings R1-R28, and what
shows each), failures.md (each design failure met, with cause and fix) and crossings.md (the
runs at the crossings of the specification's ranges).

![layout](doc/plots/layout.png)

## Results

From the sign-off runs of 2026-12-25 on the cells, layout, benches and configuration of the
commit that carries this table (the core is that of commit 6090d84): `signoff run
signoff/flaramp.toml` (finished at 21:12 UTC), `signoff run signoff/flaramp_passives.toml` and
`signoff run signoff/flaramp_ffwp.toml` (21:14 UTC), and `signoff run
signoff/flaramp_core.toml` on the same cells and layout, which ended **SIGNOFF PASS** (DRC, LVS,
extraction, the LEF check, its one ugf row and the planted layout fault). The three others end
SIGNOFF OPEN (not signed off) once the pending list is read: everything that failed is on it,
and the three planted circuit faults were caught.
Every figure below comes from the **extracted netlist of the drawn core** (capacitance only),
except own_r1_diml_dv1, whose bench wires fa_bias, fa_gm2 and fa_out apart on their schematics,
the own_pz rows, which compare equations with ngspice on the schematic, and the model rows
(model, own_model_settle, own_model_pm), which come from the real-number model with parameters
from the extracted core's benches at that corner. Noise figures are estimates from .noise.
Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, worst passives), ff_hot (ff, 1.32 V,
85 C, best passives). Each cell is the worst value at that corner over the row's conditions.
The tables are generated by `python3 scripts/results_table.py` from each run's values.csv and
report.json; (own) marks the project's own rows (doc/design_review.rst), (stretch) rows that
gate nothing.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ugf | min 0.25 MHz | 0.5354 MHz, met | 0.4555 MHz, met | 0.6301 MHz, met |
| pm | min 45 deg | 59 deg, met | 57.55 deg, met | 60.09 deg, met |
| dc_gain | min 80 dB | 87.08 dB, met | 89.22 dB, met | 81.27 dB, met |
| idd | max 80 uA | 66.19 uA, met | not a row here | not a row here |
| settling | max 12 us | 2.829 us, met | 2.976 us, met | 2.302 us, met |
| offset | max 4 mV | 2.266 mV sigma, met | mismatch samples run at tt only | mismatch samples run at tt only |
| model | max 10 % | 0.3326 %, met | not a row here | not a row here |
| ramp_tt | max 0.35 mV | 0.06299 mV, met | not a row here | not a row here |
| ramp | max 0.35 mV | 0.06299 mV, met | 0.1003 mV, met | 0.06583 mV, met |
| startup | max 50 us | 4.04 us, met | 6.18 us, met | 2.704 us, met |
| step | max 25 % | 14.64 %, met | 15.05 %, met | 13.9 %, met |
| gm_150p (stretch) | min 6 dB | 12.82 dB, met | 13.62 dB, met | 11.62 dB, met |
| pm_100p (stretch) | min 45 deg | 106.5 deg, met | 106.9 deg, met | 105.7 deg, met |
| own_noise_1k_1m (own) (stretch) | max 26 uV | 88.66 uV, missed | not a row here | not a row here |
| own_noise_60 (own) | max 60 uV | 88.66 uV, missed | not a row here | not a row here |
| own_r1_diml_dv1 (own) | min 1 uS | 182.6 uS, met | 155.2 uS, met | 210.9 uS, met |
| own_r3_local_pm (own) | min 45 deg | 42.43 deg, missed | 44.21 deg, missed | 39.74 deg, missed |
| own_r3_local_pm_100p (own) (stretch) | min 45 deg | 22.62 deg, missed | 25.48 deg, missed | 18.11 deg, missed |
| own_r4_rise_300mv (own) | max 12 us | 2.829 us, met | 2.976 us, met | 2.302 us, met |
| own_r5_fall_300mv (own) | max 12 us | 4.229 us, met | 6.537 us, met | 3.2 us, met |
| own_r7_leftover (own) | max 1 % | not a row here | 4.912e-05 %, met | 0.001054 %, met |
| own_r9_pm_35u (own) | min 45 deg | 67.37 deg, met | 71.52 deg, met | 63.85 deg, met |
| own_r9_ugf_35u (own) | min 0.25 MHz | 0.5092 MHz, met | 0.4617 MHz, met | 0.573 MHz, met |
| own_r9_local_ugf_35u (own) | min 0.86 MHz | 0.9828 MHz, met | 0.9469 MHz, met | 1.059 MHz, met |
| own_r12_dc_gain_1v08 (own) | min 80 dB | not a row here | not a row here | 80.26 dB, met |
| own_r17_iq (own) (stretch) | min 6.5 and max 12.2 uA | 9.367 uA, met | 6.423 uA, missed | 13.38 uA, missed |
| own_r8_line_pm (own) | min 45 deg | 80.44 deg, met | 77.45 deg, met | 83.13 deg, met |
| own_map_edge (own) | min 45 deg | 89.44 deg, met | 86.94 deg, met | 91.36 deg, met |
| own_r8_line_pm_short (own) | min 45 deg | 103.9 deg, met | 104.1 deg, met | 103.4 deg, met |
| own_r8_line_local_pm (own) | min 45 deg | 176.8 deg, met | 180 deg, met | 165.7 deg, met |
| own_r8_line_local_pm_short (own) | min 45 deg | 51.87 deg, met | 52.86 deg, met | 50.11 deg, met |
| own_ramp_load (own) | max 0.35 mV | 0.1673 mV, met | 0.3154 mV, met | 0.2062 mV, met |
| own_heavy_pm (own) | min 50 deg | 59 deg, met | 57.55 deg, met | 60.09 deg, met |
| own_heavy_step (own) | max 20 % | 14.64 %, met | 15.05 %, met | 13.9 %, met |
| own_ramp_1n (own) | max 0.28 mV | 0.06299 mV, met | 0.1003 mV, met | 0.06583 mV, met |
| own_heavy_fu_gbw (own) | min 0.8  | 0.8057 , met | 0.7511 , missed | 0.8606 , met |
| own_idd_70 (own) | max 70 uA | 65.94 uA, met | not a row here | not a row here |
| own_lc_still (own) | max 10 uV | 0.003291 uV, met | 0.002617 uV, met | 0.003102 uV, met |
| own_lc_still_1v32 (own) | max 10 uV | not a row here | 0.005736 uV, met | not a row here |
| own_r3_local_gm (own) (stretch) | min 6 dB | 9.056 dB, met | 9.875 dB, met | 7.962 dB, met |
| own_gmt_rule (own) (stretch) | max 20 dB | 17.49 dB, met | 18.07 dB, met | 16.01 dB, met |
| own_pd_idd (own) | max 100 nA | 51.37 nA, met | not a row here | not a row here |
| own_pd_idd_hot (own) (stretch) | max 100 nA | not a row here | not a row here | 728.4 nA, missed |
| own_pd_wake (own) | max 20 us | 4.591 us, met | 6.451 us, met | 3.424 us, met |
| own_pd_discharge (own) | max 10 mV | 0.0004757 mV, met | 4.894e-05 mV, met | 0.007768 mV, met |
| own_pd_pulse (own) | max 20 us | 3.392 us, met | 4.503 us, met | 2.647 us, met |
| own_pd_ramp (own) | max 20 us | 4.59 us, met | 6.45 us, met | 3.424 us, met |
| own_pd_ramp_off (own) | max 10 mV | 0.0005204 mV, met | 2.222e-05 mV, met | 0.008392 mV, met |
| own_offset_corners (own) | max 4 mV | not a row here | 2.231 mV sigma, met | 2.308 mV sigma, met |
| own_mc_pm (own) | min 45 deg | not a row here | 54.1 deg worst of 10 samples, met | not a row here |
| own_mc_local_pm (own) | min 40 deg | not a row here | not a row here | 34.38 deg worst of 10 samples, missed |
| own_mc_iq (own) (stretch) | min 4.5 and max 8.5 uA | not a row here | 7.13 uA worst of 10 samples, met | not a row here |
| own_model_settle (own) | max 12 us | 2.82 us, met | 3.652 us, met | 2.246 us, met |
| own_model_pm (own) | min 45 deg | 60.26 deg, met | 59.09 deg, met | 60.93 deg, met |
| own_pz_gbw (own) (stretch) | min 0.8 and max 1.25  | 1.006 , met | 1.005 , met | 1.006 , met |
| own_pz_fz (own) (stretch) | min 0.67 and max 1.5  | 1.167 , met | 1.017 , met | 1.222 , met |
| own_pz_fu (own) (stretch) | min 0.67 and max 1.5  | 0.7352 , met | 0.5335 , missed | 0.9267 , met |
| own_pz_fp3 (own) (stretch) | min 0.67 and max 1.5  | 2.279 , missed | 2.546 , missed | 2.169 , missed |
| own_pz_zeta (own) (stretch) | min 0.67 and max 1.5  | 1.872 , missed | 1.835 , missed | 2.013 , missed |

At the passives corner (ss, 1.08 V, -20 C, best-case rppd and MIM; signoff/flaramp_passives.toml):

| row | limit | passives |
|---|---|---|
| pas_pm (own) | min 45 deg | 50.23 deg, met |
| pas_heavy_pm (own) | min 50 deg | 50.23 deg, met |
| pas_step (own) | max 25 % | 22.51 %, met |
| pas_heavy_step (own) | max 20 % | 22.51 %, missed |
| pas_ramp (own) | max 0.35 mV | 0.3875 mV, missed |
| pas_ramp_1n (own) | max 0.28 mV | 0.1892 mV, met |

At the crossing of ff_hot with worst-case rppd and MIM (ff, 1.32 V, 85 C;
signoff/flaramp_ffwp.toml):

| row | limit | ff_hot_wp |
|---|---|---|
| wp_local_pm (own) | min 45 deg | 30.89 deg, missed |
| wp_lc_still (own) | max 10 uV | 1.668e+04 uV, missed |
| wp_ramp (own) | max 0.35 mV | 0.4085 mV, missed |

The main function works at every corner on the drawn core: the whole IP from power-up follows
the 10-bit ramp into 1 nF within 0.100 mV of its best line (0.28 mV, section 6) and into 0.15
and 1.5 nF within 0.315 mV (0.35 mV), settles a 300 mV step into 1.5 nF in 3.0 us rising and
6.5 us falling, and keeps at least 57.5 degrees of phase margin at 1.5 nF with at most 15.1%
overshoot, and 81 dB of DC gain, at 66 uA. OUT is still after 300 mV steps at 0.1 and 0.15 nF at
every corner and at ss_cold with 1.32 V. With EN low the IP draws 51 nA at tt and wakes in at
most 6.5 us into 1.5 nF with a 0.3 V input. A higher input takes longer, because OUT starts from
VSS, and with a 0.5 V input the wake-up exceeds 6.5 us at ss_cold. The offset sigma is 2.27 mV
over 30 mismatch samples at tt (2.23 and 2.31 mV at ss_cold and ff_hot), and the 10 samples at
ss_cold keep at least 54.1 degrees at 1.5 nF. The model's 1% settling time is within 0.33% of the
transistors' at tt.
Missed and listed in signoff/pending: the local loop's phase margin at 0.15 nF over the output
range (39.7 degrees worst, ff_hot at 0.5 V, against 45) and over 10 mismatch samples at ff_hot
(34.4 degrees against 40), the output noise from 1 kHz to 1 MHz at tt (88.7 uV against 60), the
local crossing over GBW at 1.5 nF at ss_cold (0.75 against 0.8), section 6's light-load
gain-margin rule, the overshoot and the ramp into 1.5 nF at the passives corner (22.5% and
0.388 mV), the three rows of the ff_hot crossing with worst-case passives, where OUT
limit-cycles at 0.1 nF, the design targets for DC gain (85 dB) and UGF at tt (0.6 MHz) and one
more crossing (doc/crossings.md); the printed rows for the noise against 26 uV, the quiescent
current, EN-low current at ff_hot, the local loop at 0.1 nF and the pole-zero equations miss
too. A redrawn core that met the light end (commit d172f09) was not adopted because the locked
model row missed (doc/failures.md, item 50). The ramp DAC of architecture section 7 is not
built.

The schematic view of every row (the same cells before the layout, `signoff sim --schematic`
at the three corners) is in the datasheet's tables, beside the extracted view and the model.

## Model and pole-zero placement

model/flaramp.sv steps the amplifier's transfer function every 1 ns in Icarus Verilog: DC gain,
dominant pole, the ECMC's left-half-plane zero, the local loop's crossing as the first
non-dominant pole and the multiplier's pole pair, with a slew rate for each direction (the input
pair's tanh) and the output clamped to what the output stage reaches. These figures are the
module's parameters, which a chip's top sets through #(...). The command bench `model`
(model/bench.py) writes them as a parameter file, one set per corner and load: the loop gain at
the load fitted by scripts/tfit.py, each slew rate fitted to the transistors' large steps, then
the model and the transistors on the settle step, and settle_error_pct between their 1%
settling times (the locked model row, at typical). model/run_model.py checks the file
(model/parameter_file.py) and compiles the testbench with it as a generated include of
defparams in the run folder. The bench `modelfit` runs the loop fit alone
and prints the model's phase margin, the row that the planted fault tests/faults/rb_three_bars.patch
(Rb drawn three bars long) moves below 45 degrees. `make model-long` runs what is too long for the
transistors: a frame of eight 10-bit ramps with resets and a 14-bit ramp, on a 1 nF set at
typical. The bench `polezero` (scripts/polezero.py) evaluates the compensation's equations from
the schematic's operating point and compares them with ngspice's loop gain at 0.15 and 1.5 nF.
The datasheet gives their figures.

## Drawn core

The whole amplifier is one cell, drawn by layout/flaramp.tcl: 5946.4 um2 (67.55 by 88.03 um,
signoff's area figure flaramp.area_um2 in the run of signoff/flaramp_core.toml named in the
results table), within the plan's 0.01 mm2. The input pair and M7/M8 are drawn in
common-centroid with dummies, and the sinks and bleeders are interleaved NB units. Cb's four
plates lie over the transistor bands and Rb, Cp1's two over fa_bias, and CV2's two left of Cb,
over the bands' left tracks, with their bottom plates (VSS) between the tracks and V2. VDD and
VSS are full-width
TopMetal1 straps, EN, INP, INN and OUT are metal 3 pins at the block's edges and OUTC a metal 5
tab, so that every pin of the LEF abstract (`make lef`, layout/lef.tcl) can be reached. The
kit's DRC deck finds no error, LVS matches 63 devices and 7 ports, layout/rules.py (LU.b, the
space beside wide metal) passes, and signoff's lef check passes on the abstract.

The capacitance that extraction finds on the nets that decide the local loop at 0.15 nF, summed
over every coupling (wiring only, the devices' own capacitance aside), for the layout of this
commit and for the layout before CV2 (commit dc8a840), both extracted by Magic in the same way:

| net | extracted | before CV2 |
|---|---|---|
| X | 36.2 fF | 35.0 fF |
| Y | 15.9 fF | 15.8 fF |
| V1 | 95.9 fF | 95.5 fF |
| V2 | 44.1 fF | 34.1 fF |
| OUTC | 96.8 fF | 94.3 fF |

This wiring takes about 10 degrees from the local loop's phase margin at 0.15 nF at ff_hot
(doc/failures.md, item 39), most of it through V1's and NB's coupling to the bias lines; EN and
ENB carry 11.1 and 6.1 fF.

## Tools the project needs

- `signoff`, the machine's sign-off command, is the project's sign-off: `signoff run
  signoff/flaramp.toml` runs every bench at the corners of the locked limits
  (signoff/flaramp.limits.toml, an exact copy of the locked file) and judges every row. Its last
  line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means everything
  that failed is on the pending list (signoff/pending).
  `signoff run signoff/flaramp_core.toml` runs DRC (the kit's KLayout deck), LVS (Magic and
  Netgen), the lef check on the abstract and the one row on the drawn core alone, and checks
  the planted layout fault. `signoff run signoff/flaramp_passives.toml` runs the phase margin,
  step and ramp rows at the passives crossing, a corner of the project's own: in
  signoff/flaramp.toml every row, the locked ones included, would run at such a corner.
  `signoff run signoff/flaramp_ffwp.toml` does the same at the crossing of ff_hot with
  worst-case rppd and MIM for the local loop at 0.15 nF, the light-load steps and the ramp into
  1.5 nF.
- ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, Magic, KLayout
  with its Python module, Icarus Verilog (iverilog, vvp) for the model, Python 3 with numpy,
  make, patch. `make plots` also needs matplotlib, which it installs from PyPI
  (`python3 -m pip install matplotlib`) when it is missing.

## Set-up, main job, tests

Set-up, two commands:

    sudo apt-get install -y --no-install-recommends make python3 python3-numpy patch git iverilog
    make tools

The main job (the drawn core, extracted, at typical, from power-up: the loop at 0.15, 1 and
1.5 nF, the local loop at 0.15 nF, the 10-bit ramp into 1 nF and EN's wake-up to a 0.3 V input
into 1.5 nF, six runs side by side on six cores, ending with a table of each figure beside its
limit; 1 min 36 s with the layout's build on this machine on 2026-12-26, the ramp the longest run
at 1 min 30 s):

    make main

The tests (`make rules` and `make lef` on the drawn core, `signoff run` on
signoff/flaramp_core.toml with the project's own tests beside it, then `signoff run` on
signoff/flaramp.toml, signoff/flaramp_passives.toml and signoff/flaramp_ffwp.toml, then the
pending list, ending with a
line "N passed, N failed"):

    make test

CI (`.ci/run`) installs what it uses and calls `make test`.

## Files

```
cells/      one subcircuit a file: flaramp (top), fa_bias, fa_gm1, fa_gm2, fa_out
layout/     flaramp.tcl (Magic, the whole core), extblock.py (adds EXTBlock over rppd),
            rules.py (LU.b and wide-metal spacing), plot_layout.py (doc/plots/layout.png)
            lef.tcl (Magic, the LEF abstract build/flaramp.lef, make lef)
benches/    plain ngspice decks: loop, local, supply, settle, step, offset, ramp, startup, bias,
            gm2dc, slew, powerdown (EN), lightstep (limit cycles after large steps at light
            load), and noise and psrr for the datasheet; line.inc (the ramp line)
model/      flaramp.sv (the real-number model) and tb_flaramp.sv (its testbench), bench.py (the
            model's command bench), run_model.py (Icarus runner), parameter_file.py (the
            parameter file's checks and include), long_runs.py (make model-long)
scripts/    measurement code (loop gain by Tian's probe, the transfer-function fit, settling,
            overshoot, slew, ramp INL, start-up time, noise and its shares by device group,
            PSRR), polezero.py, deckgen.py, stability_map.py (make stability-map), the
            main job's table, the results-table, datasheet-table and plot generators; each
            with tests in tests/
signoff/    flaramp.toml (kind models, on the drawn core), flaramp_core.toml (kind analog: DRC,
            LVS, LEF, one row), flaramp_passives.toml and flaramp_ffwp.toml (the rows of two
            corners of the project's own),
            flaramp.limits.toml (copy of the lock), pending
crossings/  the crossing corners' configuration and its runner (make crossings)
tests/      the project's tests, cases/ (own inputs), faults/ (planted-bug patches)
doc/        datasheet.md, design_review.rst, failures.md, crossings.md, plots/ (generated)
```

## Benches

Every deck uses {vdd} and the parameters its rows set, declares {rline} = 0, senses INN and OUTC
at the OUT pin, drives the input through 1 kohm with 10 ns edges and ties EN to VDD (but
`powerdown`, which drives EN through 1 kohm with 10 ns edges). Each takes its operating point
from a transient power-up, and the AC benches (`loop`, `local`, `psrr`, `noise`) take theirs from
ngspice's transient operating point, which must land on the end of a power-up that ended still.
A failed measure voids the run (no figure) and never leaves an old value. With {rline} > 0 the
loop benches spread {cload} along the ramp line's RC ladder (benches/line.inc). Every bench but
`gm2dc`, which wires the blocks apart, instantiates the top cell and probes nets only, never
devices, so it runs on the extracted netlist too. `bias` reads its currents, `supply` the output
stage's and `lightstep` GmT from sense copies of the devices outside the IP.

The loop benches break the loop with Tian's double-injection probe (M. Tian, V. Visvanathan,
J. Hantgan and K. Kundert, "Striving for small-signal stability", IEEE Circuits and Devices
Magazine, 2001), a voltage run and a current run combined into the return ratio T, which is
positive at low frequency for a negative-feedback loop. `loop` places the probe between OUT and
INN, and `local` between OUT and OUTC (Cb's return), the one point that the multiplier's local
loop passes. The sweeps reach 10 GHz, where only capacitive feedthrough across the break is left,
and the gain margin counts a bound on what lies above the sweep. scripts/loopgain.py checks that
the probe is in place before it combines the runs.

| bench | figures | what each means |
|---|---|---|
| supply | idd_ua | VDD current averaged over the last 2 us of a 25 us power-up |
| | iq_ua | the output stage's quiescent current (MP's, equal to ML's with no load) |
| bias | i0_ua | the core current I0 (MP4's), at the run's last point, 100 us after VDD's ramp |
| | leftover_pct | what NG takes beyond the core's mirror MP3 in % of I0, which is the start-up injector's current wherever its gate is wired |
| | inject_pct | MS3's drain current alone, in % of I0, exact only for MS3 wired as in the schematic |
| | ibias_ua | fa_bias's own supply current, its seven PMOS on VDD |
| | nb_v, nc_v, pb_v, pc_v, fl_v, fr_v | the four bias voltages, and the first stage's sink drains FL and FR that NC sets |
| loop, map | a0_db | \|T\| at the sweep's lowest frequency (0.1 Hz), not extrapolated to DC |
| | ugf_mhz | the first downward crossing of \|T\| = 1 |
| | pm_deg | 180 degrees plus T's phase, the worst over every crossing of \|T\| = 1 |
| | gm_db | the attenuation at the worst -180 degree crossing with \|T\| < 1, or the bound above the sweep where that is lower |
| local | ll_peak_db, ll_ugf_mhz, ll_pm_deg, ll_gm_db | the local loop's peak \|T\|, last downward crossing of \|T\| = 1, and margins as in `loop` (ll_pm_deg is 180 when \|T\| stays below 1) |
| settle | t_settle_us | from the input's 50% crossing to the last time OUT lies outside its final value +- 1% of the step |
| | direction | 1 for a rising step, -1 for a falling one |
| step | overshoot_pct | OUT's largest excursion beyond its final value after the 10 mV step, in % of the input's step |
| ramp | inl_mv | the largest deviation of OUT from its least-squares line in time while the input lies between 0.2 and 0.45 V |
| | gain_err_pct | OUT's fitted slope over the input's, less 1 |
| | lag_mv | the mean of OUT less the input over that window |
| startup | t_ready_us | from VDD at 90% to OUT within 1% of 0.3 V for the rest of the run, 0 when OUT is ready earlier |
| offset | vos_mv | OUT less INP averaged over the last 2 us of a 20 us power-up, one mismatch sample |
| gm2dc | diml_dv1_us | dI(ML)/dV1 where ML's current equals MP's, positive for one inversion between V1 and ML |
| | v1_bal_v | V1 at that balance |
| powerdown | idd_off_na | VDD current with EN low, over the 10 us before EN rises (runs with EN low for over 30 us) |
| | out_off_mv | OUT's distance from VSS 20 us after EN falls |
| | t_ready_us | from EN at 90% of VDD to OUT within 1% of 0.3 V |
| lightstep | out_pp_uv | OUT's peak-to-peak movement over the run's last 5 us, which end 15 us after a 300 mV step |
| | gmt_q_us, gmt_peak | the output stage's GmT = gm(MP) + gm(ML) just before the step, and its peak after it over that value |
| | gm_rule_db | 20 log10 of gmt_peak plus 6 dB, the local loop's gain margin that the architecture's section 6 asks for |
| noise | en_10_nv, en_1k_nv, en_100k_nv | noise density at OUT at 10 Hz, 1 kHz and 100 kHz, estimates from .noise |
| | vn_rms_uv, vn_1k_1m_uv | the same integrated from 1 Hz to 10 MHz and from 1 kHz to 1 MHz |
| | share_GROUP_pct, en_1k_GROUP_nv | each device group's part of the noise power from 1 kHz to 1 MHz, and its density at 1 kHz |
| psrr | psrr_1k_db, psrr_100k_db, psrr_1meg_db | 20 log10 \|v(VDD)/v(OUT)\| with the AC source on VDD and the input held |
| slew | sr_rise_v_per_us, sr_fall_v_per_us | OUT's mean slope between 20% and 80% of the 0.15 to 0.5 V steps |
| | sr_rise_peak_v_per_us, sr_fall_peak_v_per_us | the steepest slope over any 100 ns of those steps |
| | vout_max_v, vout_min_v | OUT with the input overdriven to VDD and to 0 V, what the output stage reaches |
| polezero | eq_gbw_mhz, eq_fz_mhz, eq_fu_mhz, eq_fp3_mhz, eq_zeta | the compensation's equations on the schematic's operating point |
| | ng_*, *_ratio | the same values fitted to ngspice's loop gain (scripts/tfit.py), and equation over fit |
| | gm1_us, gmb_us, rb_kohm, cb_pf, cm_pf, cp1_pf, cx_pf, cy_pf, gmt_us | the small-signal values behind the equations |
| model | settle_error_pct | the model's 1% settling time against the transistors' on the settle step, in % |
| | model_settle_us, tran_settle_us | those two settling times |
| modelfit | model_pm_deg, model_ugf_mhz | the fitted form's own margins in unity feedback |
| | model_fu_over_gbw | the local loop's crossing over GBW in the fit |

The plots place each step and window from the run's own deck (scripts/deck_times.py reads the
source's PWL, the .param lines and the tran line), and fail when the record's input does not step
where the deck says.
