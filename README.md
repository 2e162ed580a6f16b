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
| fa_gm2 | cells/fa_gm2.spice | current-mirror second stage with the class-AB control: the NMOS pair MQ/MQR compares V1 with the output stage's reference R, MQ's current goes 1:2 into ML's mirror diode M12, which runs at a quarter of ML's current so that V2's pole lies near 20 MHz; a floor source keeps ML and V2 alive while OUT sources |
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

From `make test` on 2026-12-25 (signoff run of signoff/flaramp.toml finished at 06:38 UTC,
signoff/flaramp_core.toml at 06:17 UTC), on a clean tree at commit 1e536d9, whose cells,
layout and benches are those of this commit. signoff/flaramp_core.toml ended **SIGNOFF PASS**
(DRC, LVS, extraction, its one ugf row and the planted layout fault). signoff/flaramp.toml ended
SIGNOFF OPEN (not signed off): everything that failed, the own row own_r9_local_ugf_35u, is on
the pending list, and both planted circuit faults were caught.
Every figure below comes from the **extracted netlist of the drawn core** (capacitance only),
except own_r1_diml_dv1, whose bench wires fa_bias, fa_gm2 and fa_out apart on their schematics,
the own_pz rows, which compare equations with ngspice on the schematic, and the model rows
(model, own_model_settle, own_model_pm), which come from the real-number model with parameters
from the extracted core's benches at that corner.
Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, worst passives), ff_hot (ff, 1.32 V,
85 C, best passives). Each cell is the worst value at that corner over the row's conditions.
The table is generated by `python3 scripts/results_table.py` from that run's values.csv and
report.json; (own) marks the project's own rows (doc/design_review.rst), (stretch) rows that
gate nothing.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ugf | min 0.25 MHz | 0.5446 MHz, met | 0.4594 MHz, met | 0.6471 MHz, met |
| pm | min 45 deg | 49.3 deg, met | 48.23 deg, met | 50.26 deg, met |
| dc_gain | min 80 dB | 87.02 dB, met | 89.17 dB, met | 81.22 dB, met |
| idd | max 80 uA | 55.49 uA, met | not a row here | not a row here |
| settling | max 12 us | 2.994 us, met | 3.961 us, met | 2.359 us, met |
| offset | max 4 mV | 2.068 mV sigma, met | mismatch samples run at tt only | mismatch samples run at tt only |
| model | max 10 % | 0.5817 %, met | not a row here | not a row here |
| ramp_tt | max 0.35 mV | 0.2511 mV, met | not a row here | not a row here |
| ramp | max 0.35 mV | 0.2511 mV, met | 0.1901 mV, met | 0.2677 mV, met |
| startup | max 50 us | 4.048 us, met | 6.347 us, met | 2.713 us, met |
| step | max 25 % | 23.08 %, met | 23.17 %, met | 22.61 %, met |
| gm_150p (stretch) | min 6 dB | 17.76 dB, met | 17.93 dB, met | 17.16 dB, met |
| pm_100p (stretch) | min 45 deg | 102.5 deg, met | 102.5 deg, met | 102.1 deg, met |
| own_r1_diml_dv1 (own) | min 1 uS | 181.4 uS, met | 154.3 uS, met | 209.9 uS, met |
| own_r3_local_pm (own) | min 45 deg | 70.03 deg, met | 73.25 deg, met | 66.65 deg, met |
| own_r3_local_pm_100p (own) (stretch) | min 45 deg | 56.74 deg, met | 58.31 deg, met | 54.7 deg, met |
| own_r4_rise_300mv (own) | max 12 us | 2.994 us, met | 3.961 us, met | 2.359 us, met |
| own_r5_fall_300mv (own) | max 12 us | 4.569 us, met | 6.668 us, met | 3.595 us, met |
| own_r7_leftover (own) | max 1 % | not a row here | 4.87e-05 %, met | 0.001042 %, met |
| own_r9_pm_35u (own) | min 45 deg | 57.41 deg, met | 61.33 deg, met | 54.26 deg, met |
| own_r9_ugf_35u (own) | min 0.25 MHz | 0.5152 MHz, met | 0.4691 MHz, met | 0.5783 MHz, met |
| own_r9_local_ugf_35u (own) | min 0.86 MHz | 0.8546 MHz, missed | 0.8169 MHz, missed | 0.9303 MHz, met |
| own_r12_dc_gain_1v08 (own) | min 80 dB | not a row here | not a row here | 80.2 dB, met |
| own_r17_iq (own) (stretch) | min 6.5 and max 12.2 uA | 9.412 uA, met | 6.449 uA, missed | 13.52 uA, missed |
| own_r8_line_pm (own) | min 45 deg | 74.24 deg, met | 70.94 deg, met | 77.38 deg, met |
| own_r8_line_pm_short (own) | min 45 deg | 98.67 deg, met | 98.48 deg, met | 98.53 deg, met |
| own_r8_line_local_pm (own) | min 45 deg | 180 deg, met | 180 deg, met | 180 deg, met |
| own_r8_line_local_pm_short (own) | min 45 deg | 76.19 deg, met | 78.51 deg, met | 73.79 deg, met |
| own_ramp_load (own) (stretch) | max 0.35 mV | 0.4859 mV, missed | 0.3907 mV, missed | 0.557 mV, missed |
| own_model_settle (own) | max 12 us | 3.012 us, met | 3.956 us, met | 2.766 us, met |
| own_model_pm (own) | min 45 deg | 50.34 deg, met | 49.58 deg, met | 50.79 deg, met |
| own_pz_gbw (own) (stretch) | min 0.8 and max 1.25  | 1.007 , met | 1.006 , met | 1.05 , met |
| own_pz_fz (own) (stretch) | min 0.67 and max 1.5  | 1.827 , missed | 1.647 , missed | 1.984 , missed |
| own_pz_fu (own) (stretch) | min 0.67 and max 1.5  | 2.057 , missed | 1.739 , missed | 2.323 , missed |
| own_pz_fp3 (own) (stretch) | min 0.67 and max 1.5  | 1.476 , met | 1.488 , met | 1.522 , missed |
| own_pz_zeta (own) (stretch) | min 0.67 and max 1.5  | 1.573 , missed | 1.533 , missed | 1.503 , missed |

The main function works at every corner on the drawn core: the whole IP from power-up follows
the 10-bit ramp into 1 nF within 0.268 mV of its best line (0.35 mV limit), settles a 300 mV
step into 1.5 nF in 4 us rising and 6.7 us falling, and keeps at least 48 degrees of phase
margin from 0.15 to 1.5 nF and 81 dB of DC gain, at 55.5 uA. The offset sigma is 2.07 mV over
30 mismatch samples (extracted core, tt). The model's 1% settling time is within 0.6% of the
transistors' at tt (0.1% at ss_cold and 17% at ff_hot, printed; the datasheet says why).
Missed and listed in signoff/pending: the local loop's crossing while sourcing at tt and
ss_cold (own row, three recorded attempts), the design targets for DC gain (85 dB), phase
margin (50 degrees), overshoot (20%) and UGF at tt (0.6 MHz), and the passives crossing
(doc/crossings.md); the printed rows for the quiescent current, the ramp into 1.5 nF and the
pole-zero equations at 0.15 nF miss too.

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
plates lie over the transistor bands and Rb, Cp1's two over fa_bias. VDD and VSS are full-width
TopMetal1 straps, EN, INP, INN and OUT are metal 3 pins at the block's edges and OUTC a metal 5
tab, so that every pin of the LEF abstract (`make lef`, layout/lef.tcl) can be reached. The
kit's DRC deck finds no error, LVS matches 61 devices and 7 ports, layout/rules.py (LU.b, the
space beside wide metal) passes, and signoff's lef check passes on the abstract.

The capacitance that extraction finds on the nets that decide the local loop at 0.15 nF, summed
over every coupling, for the layout of the commit named in the results table and for the
layout before this rebalance (both extracted by Magic in the same way):

| net | extracted | before |
|---|---|---|
| X | 35.0 fF | 26.2 fF |
| Y | 15.8 fF | 15.7 fF |
| V1 | 95.5 fF | 101.0 fF |
| V2 | 34.1 fF | 31.5 fF |
| OUTC | 94.3 fF | 41.6 fF |

X gains the coupling to OUTC at the edges of the two added Cb plates, which lies in parallel
with Cb's 3 pF, and V2 the tripled MB and M12. EN and ENB carry 11.1 and 6.1 fF.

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
- ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, Magic, KLayout
  with its Python module, Icarus Verilog (iverilog, vvp) for the model, Python 3 with numpy,
  make, patch. `make plots` also needs matplotlib, which it installs from PyPI
  (`python3 -m pip install matplotlib`) when it is missing.

## Set-up, main job, tests

Set-up, two commands:

    sudo apt-get install -y --no-install-recommends make python3 python3-numpy patch git iverilog
    make tools

The main job (the drawn core, extracted, at typical, from power-up: the loop at 0.15, 1 and
1.5 nF, the 10-bit ramp into 1 nF and EN's wake-up into 1.5 nF, five runs side by side in under
a minute on five cores, ending with a short table of their figures):

    make main

The tests (`make rules` and `make lef` on the drawn core, `signoff run` on
signoff/flaramp_core.toml with the project's own tests beside it, then `signoff run` on
signoff/flaramp.toml and on signoff/flaramp_passives.toml, then the pending list, ending with a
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
            LVS, LEF, one row), flaramp_passives.toml (the passives corner's rows),
            flaramp.limits.toml (copy of the lock), pending
crossings/  the crossing corners' configuration and its runner (make crossings)
tests/      the project's tests, cases/ (own inputs), faults/ (planted-bug patches)
doc/        datasheet.md, design_review.rst, failures.md, crossings.md, plots/ (generated)
```

The benches: every deck uses {vdd} and the parameters its rows set, declares {rline} = 0,
senses INN and OUTC at the OUT pin, drives the input through 1 kohm with 10 ns edges, ties EN
to VDD (but `powerdown`, which drives it through 1 kohm with 10 ns edges), and takes its
operating point from a transient power-up. A failed measure voids the run (no
figure), never leaves an old value. The loop benches break the loop with Tian's
double-injection probe; `local` puts the probe between OUT and OUTC, Cb's return, where the
multiplier's local loop passes. With {rline} > 0 the loop benches spread {cload} along the
ramp line's RC ladder. Every bench but `gm2dc` (which wires the blocks apart) instantiates
the top cell and probes nets only, never devices, so it can run on an extracted netlist;
`bias` reads its currents, `supply` the output stage's and `lightstep` GmT from sense copies of
the devices outside the IP.
