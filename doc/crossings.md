# Crossings of the specification's ranges

Before the corners count as closed, each block's shortest benches are run once at the crossings
that the specification's ranges allow, outside CI. The crossings are four corners of
crossings/flaramp_crossings.toml:

| case | process | supply | temperature | rppd, MIM |
|---|---|---|---|---|
| ss_cold_hi | ss | 1.32 V | -20 C | worst case |
| ff_hot_lo | ff | 1.08 V | 85 C | best case |
| ss_cold_bp | ss | 1.08 V | -20 C | best case |
| ff_hot_wp | ff | 1.32 V | 85 C | worst case |

Each block's benches are bias (fa_bias: the start-up's leftover current), gm2dc (fa_gm2 and
fa_out: the second stage's sign), and, for the amplifier as a whole, loop, local, step, settle,
ramp and startup. Every run is on the extracted netlist of the drawn core (gm2dc on the blocks'
schematics), with the limits of the rows they stand for. The runs were made by `make
crossings` (crossings/run.sh) on the cells and layout of the commit that adds this file; the
table below is generated from their outputs by `python3 crossings/table.py`.

## Results

- ss_cold_hi first showed a limit cycle at 9.5 MHz at 0.15 nF on the extracted core (loop and
  local benches). Cp1 was raised from 2.2 to 2.6 pF (doc/failures.md, item 21), and the runs
  below were made after that change.
- ff_hot_lo holds the DC gain with 0.2 dB to spare; that case is kept as the row
  own_r12_dc_gain_1v08 in signoff/flaramp.toml.
- ss_cold_bp, the passives crossing, misses three rows: the phase margin at 1.5 nF, the 10 mV
  step's overshoot at 1.5 nF and the ramp's INL at 1 nF (doc/failures.md, item 22). It is not
  mended and stands in signoff/pending.

| case | bench | row | figure | limit | met | command |
|---|---|---|---|---|---|---|
| ss_cold_hi tr_vdd=1m | bias | leftover | 0.000149308 % | at most 1 | yes | `signoff sim crossings/flaramp_crossings.toml bias --corner ss_cold_hi` |
| ss_cold_hi vout=0.3 | gm2dc | diml_dv1 | 178.527 uS | at least 1 | yes | `signoff sim crossings/flaramp_crossings.toml gm2dc --corner ss_cold_hi` |
| ss_cold_hi cload=1.5n vout=0.15 | loop | pm | 52.4761 deg | at least 45 | yes | `signoff sim crossings/flaramp_crossings.toml loop --corner ss_cold_hi` |
| ss_cold_hi cload=150p vout=0.15 | loop | dc_gain | 90.7474 dB | at least 80 | yes | `signoff sim crossings/flaramp_crossings.toml loop --corner ss_cold_hi` |
| ss_cold_hi cload=150p | local | local_pm | 68.3732 deg | at least 45 | yes | `signoff sim crossings/flaramp_crossings.toml local --corner ss_cold_hi` |
| ss_cold_hi cload=1.5n vout=0.15 | step | step | 19.9774 % | at most 25 | yes | `signoff sim crossings/flaramp_crossings.toml step --corner ss_cold_hi` |
| ss_cold_hi cload=1.5n vend=0.475 vstart=0.175 | settle | settling_rise | 2.90403 us | at most 12 | yes | `signoff sim crossings/flaramp_crossings.toml settle --corner ss_cold_hi` |
| ss_cold_hi cload=1.5n vend=0.175 vstart=0.475 | settle | settling_fall | 5.81851 us | at most 12 | yes | `signoff sim crossings/flaramp_crossings.toml settle --corner ss_cold_hi` |
| ss_cold_hi cload=1n | ramp | ramp | 0.140121 mV | at most 0.35 | yes | `signoff sim crossings/flaramp_crossings.toml ramp --corner ss_cold_hi` |
| ss_cold_hi cload=1.5n tr_vdd=1u | startup | startup | 4.54763 us | at most 50 | yes | `signoff sim crossings/flaramp_crossings.toml startup --corner ss_cold_hi` |
| ff_hot_lo tr_vdd=1u | bias | leftover | 0.00486514 % | at most 1 | yes | `signoff sim crossings/flaramp_crossings.toml bias --corner ff_hot_lo` |
| ff_hot_lo vout=0.3 | gm2dc | diml_dv1 | 192.751 uS | at least 1 | yes | `signoff sim crossings/flaramp_crossings.toml gm2dc --corner ff_hot_lo` |
| ff_hot_lo cload=1.5n vout=0.15 | loop | pm | 47.8036 deg | at least 45 | yes | `signoff sim crossings/flaramp_crossings.toml loop --corner ff_hot_lo` |
| ff_hot_lo cload=150p vout=0.15 | loop | dc_gain | 80.2016 dB | at least 80 | yes | `signoff sim crossings/flaramp_crossings.toml loop --corner ff_hot_lo` |
| ff_hot_lo cload=150p | local | local_pm | 69.2917 deg | at least 45 | yes | `signoff sim crossings/flaramp_crossings.toml local --corner ff_hot_lo` |
| ff_hot_lo cload=1.5n vout=0.15 | step | step | 24.6549 % | at most 25 | yes | `signoff sim crossings/flaramp_crossings.toml step --corner ff_hot_lo` |
| ff_hot_lo cload=1.5n vend=0.475 vstart=0.175 | settle | settling_rise | 3.3081 us | at most 12 | yes | `signoff sim crossings/flaramp_crossings.toml settle --corner ff_hot_lo` |
| ff_hot_lo cload=1.5n vend=0.175 vstart=0.475 | settle | settling_fall | 4.11132 us | at most 12 | yes | `signoff sim crossings/flaramp_crossings.toml settle --corner ff_hot_lo` |
| ff_hot_lo cload=1n | ramp | ramp | 0.336941 mV | at most 0.35 | yes | `signoff sim crossings/flaramp_crossings.toml ramp --corner ff_hot_lo` |
| ff_hot_lo cload=1.5n tr_vdd=1u | startup | startup | 3.74737 us | at most 50 | yes | `signoff sim crossings/flaramp_crossings.toml startup --corner ff_hot_lo` |
| ss_cold_bp tr_vdd=1u | bias | leftover | 3.71339e-05 % | at most 1 | yes | `signoff sim crossings/flaramp_crossings.toml bias --corner ss_cold_bp` |
| ss_cold_bp vout=0.3 | gm2dc | diml_dv1 | 182.018 uS | at least 1 | yes | `signoff sim crossings/flaramp_crossings.toml gm2dc --corner ss_cold_bp` |
| ss_cold_bp cload=1.5n vout=0.15 | loop | pm | 41.5898 deg | at least 45 | **no** | `signoff sim crossings/flaramp_crossings.toml loop --corner ss_cold_bp` |
| ss_cold_bp cload=150p vout=0.15 | loop | dc_gain | 88.5367 dB | at least 80 | yes | `signoff sim crossings/flaramp_crossings.toml loop --corner ss_cold_bp` |
| ss_cold_bp cload=150p | local | local_pm | 75.373 deg | at least 45 | yes | `signoff sim crossings/flaramp_crossings.toml local --corner ss_cold_bp` |
| ss_cold_bp cload=1.5n vout=0.15 | step | step | 30.6568 % | at most 25 | **no** | `signoff sim crossings/flaramp_crossings.toml step --corner ss_cold_bp` |
| ss_cold_bp cload=1.5n vend=0.475 vstart=0.175 | settle | settling_rise | 3.41907 us | at most 12 | yes | `signoff sim crossings/flaramp_crossings.toml settle --corner ss_cold_bp` |
| ss_cold_bp cload=1.5n vend=0.175 vstart=0.475 | settle | settling_fall | 6.23265 us | at most 12 | yes | `signoff sim crossings/flaramp_crossings.toml settle --corner ss_cold_bp` |
| ss_cold_bp cload=1n | ramp | ramp | 0.485646 mV | at most 0.35 | **no** | `signoff sim crossings/flaramp_crossings.toml ramp --corner ss_cold_bp` |
| ss_cold_bp cload=1.5n tr_vdd=1u | startup | startup | 5.55355 us | at most 50 | yes | `signoff sim crossings/flaramp_crossings.toml startup --corner ss_cold_bp` |
| ff_hot_wp tr_vdd=1m | bias | leftover | 0.00161431 % | at most 1 | yes | `signoff sim crossings/flaramp_crossings.toml bias --corner ff_hot_wp` |
| ff_hot_wp vout=0.3 | gm2dc | diml_dv1 | 180.478 uS | at least 1 | yes | `signoff sim crossings/flaramp_crossings.toml gm2dc --corner ff_hot_wp` |
| ff_hot_wp cload=1.5n vout=0.15 | loop | pm | 57.9174 deg | at least 45 | yes | `signoff sim crossings/flaramp_crossings.toml loop --corner ff_hot_wp` |
| ff_hot_wp cload=150p vout=0.15 | loop | dc_gain | 82.0982 dB | at least 80 | yes | `signoff sim crossings/flaramp_crossings.toml loop --corner ff_hot_wp` |
| ff_hot_wp cload=150p | local | local_pm | 62.8885 deg | at least 45 | yes | `signoff sim crossings/flaramp_crossings.toml local --corner ff_hot_wp` |
| ff_hot_wp cload=1.5n vout=0.15 | step | step | 14.6332 % | at most 25 | yes | `signoff sim crossings/flaramp_crossings.toml step --corner ff_hot_wp` |
| ff_hot_wp cload=1.5n vend=0.475 vstart=0.175 | settle | settling_rise | 2.7717 us | at most 12 | yes | `signoff sim crossings/flaramp_crossings.toml settle --corner ff_hot_wp` |
| ff_hot_wp cload=1.5n vend=0.175 vstart=0.475 | settle | settling_fall | 3.71458 us | at most 12 | yes | `signoff sim crossings/flaramp_crossings.toml settle --corner ff_hot_wp` |
| ff_hot_wp cload=1n | ramp | ramp | 0.181392 mV | at most 0.35 | yes | `signoff sim crossings/flaramp_crossings.toml ramp --corner ff_hot_wp` |
| ff_hot_wp cload=1.5n tr_vdd=1u | startup | startup | 3.16292 us | at most 50 | yes | `signoff sim crossings/flaramp_crossings.toml startup --corner ff_hot_wp` |
