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
ramp, startup, lightstep (OUT still after 300 mV steps at 0.1 and 0.15 nF) and powerdown (EN's
wake-up to a 0.3 V input, a case's vin being OUT's level before EN fell, and OUT's discharge).
Every run is on the extracted netlist of the drawn core (gm2dc on the blocks' schematics), with
the limits of the rows they stand for; heavy_pm, heavy_step, ramp_1n and ramp_load are
architecture section 6's margins. The runs were made by `make crossings` (crossings/run.sh) in a
clean clone of commit bbb47bb, whose cells and layout are those of the final design (later
commits shorten some benches' runs, not what they measure); the table below is generated from
their outputs by `python3 crossings/table.py`.

## Results

- ss_cold_hi, where the drawn core of commit dc8a840 limit-cycled at 0.1 nF (doc/failures.md,
  item 39), keeps OUT still after every step at 0.1 and 0.15 nF, and its heavy end has margin
  (62.4 deg, 11.8%). Its local loop at 0.15 nF keeps 38.4 deg against the 45 that own_r3_local_pm
  asks at the three corners: missed, listed in signoff/pending with own_r3_local_pm, whose cause
  it shares.
- ff_hot_lo holds the DC gain with 0.26 dB to spare; that case is kept as the row
  own_r12_dc_gain_1v08 in signoff/flaramp.toml.
- ss_cold_bp, the passives crossing, is now a corner of the project's own in CI
  (signoff/flaramp_passives.toml). It meets the locked rows and section 6's phase margin (50.2
  deg), and misses section 6's 20% overshoot at 1.5 nF (22.5%) and the ramp into 1.5 nF (0.388
  mV against 0.35), both listed in signoff/pending under flaramp_passives.
- ff_hot_wp misses three rows. OUT limit-cycles at 0.1 nF after the 300 mV steps (16.7 and
  15.1 mV peak to peak), below the specified 0.15 nF, where it stays still; the local loop at
  0.15 nF keeps 31.8 deg; and the ramp into 1.5 nF deviates 0.409 mV against section 6's 0.35.
  A doubled CV2 mends the limit cycle on this crossing's extracted decks but needs room that the
  drawn core lacks (doc/failures.md, item 42). All three are listed in signoff/pending.

| case | bench | row | figure | limit | met | command |
|---|---|---|---|---|---|---|
| ss_cold_hi tr_vdd=1m | bias | leftover | 0.000151686 % | at most 1 | yes | `signoff sim crossings/flaramp_crossings.toml bias --corner ss_cold_hi` |
| ss_cold_hi vout=0.3 | gm2dc | diml_dv1 | 179.434 uS | at least 1 | yes | `signoff sim crossings/flaramp_crossings.toml gm2dc --corner ss_cold_hi` |
| ss_cold_hi cload=1.5n vout=0.15 | loop | pm | 62.3877 deg | at least 45 | yes | `signoff sim crossings/flaramp_crossings.toml loop --corner ss_cold_hi` |
| ss_cold_hi cload=150p vout=0.15 | loop | dc_gain | 90.7878 dB | at least 80 | yes | `signoff sim crossings/flaramp_crossings.toml loop --corner ss_cold_hi` |
| ss_cold_hi cload=1.5n vout=0.15 | loop | heavy_pm | 62.3877 deg | at least 50 | yes | `signoff sim crossings/flaramp_crossings.toml loop --corner ss_cold_hi` |
| ss_cold_hi cload=150p | local | local_pm | 38.4436 deg | at least 45 | **no** | `signoff sim crossings/flaramp_crossings.toml local --corner ss_cold_hi` |
| ss_cold_hi cload=1.5n vout=0.15 | step | step | 11.8202 % | at most 25 | yes | `signoff sim crossings/flaramp_crossings.toml step --corner ss_cold_hi` |
| ss_cold_hi cload=1.5n vout=0.15 | step | heavy_step | 11.8202 % | at most 20 | yes | `signoff sim crossings/flaramp_crossings.toml step --corner ss_cold_hi` |
| ss_cold_hi cload=150p vend=0.475 vstart=0.175 | settle | settling_rise | 2.4588 us | at most 12 | yes | `signoff sim crossings/flaramp_crossings.toml settle --corner ss_cold_hi` |
| ss_cold_hi cload=1.5n vend=0.175 vstart=0.475 | settle | settling_fall | 5.65555 us | at most 12 | yes | `signoff sim crossings/flaramp_crossings.toml settle --corner ss_cold_hi` |
| ss_cold_hi cload=1n | ramp | ramp | 0.0605251 mV | at most 0.35 | yes | `signoff sim crossings/flaramp_crossings.toml ramp --corner ss_cold_hi` |
| ss_cold_hi cload=1n | ramp | ramp_1n | 0.0605251 mV | at most 0.28 | yes | `signoff sim crossings/flaramp_crossings.toml ramp --corner ss_cold_hi` |
| ss_cold_hi cload=150p | ramp | ramp_load | 0.234894 mV | at most 0.35 | yes | `signoff sim crossings/flaramp_crossings.toml ramp --corner ss_cold_hi` |
| ss_cold_hi cload=1.5n tr_vdd=1u | startup | startup | 3.9446 us | at most 50 | yes | `signoff sim crossings/flaramp_crossings.toml startup --corner ss_cold_hi` |
| ss_cold_hi cload=150p dir=1 | lightstep | lc_still | 0.00585376 uV | at most 10 | yes | `signoff sim crossings/flaramp_crossings.toml lightstep --corner ss_cold_hi` |
| ss_cold_hi cload=1.5n vin=0.5 | powerdown | pd_wake | 4.33922 us | at most 20 | yes | `signoff sim crossings/flaramp_crossings.toml powerdown --corner ss_cold_hi` |
| ss_cold_hi cload=1.5n vin=0.5 | powerdown | pd_discharge | 3.78664e-05 mV | at most 10 | yes | `signoff sim crossings/flaramp_crossings.toml powerdown --corner ss_cold_hi` |
| ff_hot_lo tr_vdd=1m | bias | leftover | 0.00488028 % | at most 1 | yes | `signoff sim crossings/flaramp_crossings.toml bias --corner ff_hot_lo` |
| ff_hot_lo vout=0.3 | gm2dc | diml_dv1 | 193.706 uS | at least 1 | yes | `signoff sim crossings/flaramp_crossings.toml gm2dc --corner ff_hot_lo` |
| ff_hot_lo cload=1.5n vout=0.15 | loop | pm | 57.262 deg | at least 45 | yes | `signoff sim crossings/flaramp_crossings.toml loop --corner ff_hot_lo` |
| ff_hot_lo cload=150p vout=0.15 | loop | dc_gain | 80.2604 dB | at least 80 | yes | `signoff sim crossings/flaramp_crossings.toml loop --corner ff_hot_lo` |
| ff_hot_lo cload=1.5n vout=0.15 | loop | heavy_pm | 57.262 deg | at least 50 | yes | `signoff sim crossings/flaramp_crossings.toml loop --corner ff_hot_lo` |
| ff_hot_lo cload=150p | local | local_pm | 45.6304 deg | at least 45 | yes | `signoff sim crossings/flaramp_crossings.toml local --corner ff_hot_lo` |
| ff_hot_lo cload=1.5n vout=0.15 | step | step | 16.1294 % | at most 25 | yes | `signoff sim crossings/flaramp_crossings.toml step --corner ff_hot_lo` |
| ff_hot_lo cload=1.5n vout=0.15 | step | heavy_step | 16.1294 % | at most 20 | yes | `signoff sim crossings/flaramp_crossings.toml step --corner ff_hot_lo` |
| ff_hot_lo cload=1.5n vend=0.475 vstart=0.175 | settle | settling_rise | 3.1965 us | at most 12 | yes | `signoff sim crossings/flaramp_crossings.toml settle --corner ff_hot_lo` |
| ff_hot_lo cload=1.5n vend=0.175 vstart=0.475 | settle | settling_fall | 3.60441 us | at most 12 | yes | `signoff sim crossings/flaramp_crossings.toml settle --corner ff_hot_lo` |
| ff_hot_lo cload=1n | ramp | ramp | 0.0964842 mV | at most 0.35 | yes | `signoff sim crossings/flaramp_crossings.toml ramp --corner ff_hot_lo` |
| ff_hot_lo cload=1n | ramp | ramp_1n | 0.0964842 mV | at most 0.28 | yes | `signoff sim crossings/flaramp_crossings.toml ramp --corner ff_hot_lo` |
| ff_hot_lo cload=1.5n | ramp | ramp_load | 0.253145 mV | at most 0.35 | yes | `signoff sim crossings/flaramp_crossings.toml ramp --corner ff_hot_lo` |
| ff_hot_lo cload=1.5n tr_vdd=1u | startup | startup | 3.70042 us | at most 50 | yes | `signoff sim crossings/flaramp_crossings.toml startup --corner ff_hot_lo` |
| ff_hot_lo cload=100p dir=0 | lightstep | lc_still | 0.000531641 uV | at most 10 | yes | `signoff sim crossings/flaramp_crossings.toml lightstep --corner ff_hot_lo` |
| ff_hot_lo cload=1.5n vin=0.3 | powerdown | pd_wake | 4.44351 us | at most 20 | yes | `signoff sim crossings/flaramp_crossings.toml powerdown --corner ff_hot_lo` |
| ff_hot_lo cload=1.5n vin=0.5 | powerdown | pd_discharge | 0.00905535 mV | at most 10 | yes | `signoff sim crossings/flaramp_crossings.toml powerdown --corner ff_hot_lo` |
| ss_cold_bp tr_vdd=1u | bias | leftover | 3.73853e-05 % | at most 1 | yes | `signoff sim crossings/flaramp_crossings.toml bias --corner ss_cold_bp` |
| ss_cold_bp vout=0.3 | gm2dc | diml_dv1 | 183.027 uS | at least 1 | yes | `signoff sim crossings/flaramp_crossings.toml gm2dc --corner ss_cold_bp` |
| ss_cold_bp cload=1.5n vout=0.15 | loop | pm | 50.2259 deg | at least 45 | yes | `signoff sim crossings/flaramp_crossings.toml loop --corner ss_cold_bp` |
| ss_cold_bp cload=150p vout=0.15 | loop | dc_gain | 88.581 dB | at least 80 | yes | `signoff sim crossings/flaramp_crossings.toml loop --corner ss_cold_bp` |
| ss_cold_bp cload=1.5n vout=0.15 | loop | heavy_pm | 50.2259 deg | at least 50 | yes | `signoff sim crossings/flaramp_crossings.toml loop --corner ss_cold_bp` |
| ss_cold_bp cload=150p | local | local_pm | 54.3307 deg | at least 45 | yes | `signoff sim crossings/flaramp_crossings.toml local --corner ss_cold_bp` |
| ss_cold_bp cload=1.5n vout=0.15 | step | step | 22.5119 % | at most 25 | yes | `signoff sim crossings/flaramp_crossings.toml step --corner ss_cold_bp` |
| ss_cold_bp cload=1.5n vout=0.15 | step | heavy_step | 22.5119 % | at most 20 | **no** | `signoff sim crossings/flaramp_crossings.toml step --corner ss_cold_bp` |
| ss_cold_bp cload=1.5n vend=0.475 vstart=0.175 | settle | settling_rise | 3.27214 us | at most 12 | yes | `signoff sim crossings/flaramp_crossings.toml settle --corner ss_cold_bp` |
| ss_cold_bp cload=1.5n vend=0.175 vstart=0.475 | settle | settling_fall | 5.41517 us | at most 12 | yes | `signoff sim crossings/flaramp_crossings.toml settle --corner ss_cold_bp` |
| ss_cold_bp cload=1n | ramp | ramp | 0.189156 mV | at most 0.35 | yes | `signoff sim crossings/flaramp_crossings.toml ramp --corner ss_cold_bp` |
| ss_cold_bp cload=1n | ramp | ramp_1n | 0.189156 mV | at most 0.28 | yes | `signoff sim crossings/flaramp_crossings.toml ramp --corner ss_cold_bp` |
| ss_cold_bp cload=1.5n | ramp | ramp_load | 0.387505 mV | at most 0.35 | **no** | `signoff sim crossings/flaramp_crossings.toml ramp --corner ss_cold_bp` |
| ss_cold_bp cload=1.5n tr_vdd=1u | startup | startup | 5.60901 us | at most 50 | yes | `signoff sim crossings/flaramp_crossings.toml startup --corner ss_cold_bp` |
| ss_cold_bp cload=150p dir=0 | lightstep | lc_still | 0.00126138 uV | at most 10 | yes | `signoff sim crossings/flaramp_crossings.toml lightstep --corner ss_cold_bp` |
| ss_cold_bp cload=1.5n vin=0.3 | powerdown | pd_wake | 5.79632 us | at most 20 | yes | `signoff sim crossings/flaramp_crossings.toml powerdown --corner ss_cold_bp` |
| ss_cold_bp cload=1.5n vin=0.5 | powerdown | pd_discharge | 4.91412e-05 mV | at most 10 | yes | `signoff sim crossings/flaramp_crossings.toml powerdown --corner ss_cold_bp` |
| ff_hot_wp tr_vdd=1u | bias | leftover | 0.00163155 % | at most 1 | yes | `signoff sim crossings/flaramp_crossings.toml bias --corner ff_hot_wp` |
| ff_hot_wp vout=0.3 | gm2dc | diml_dv1 | 181.216 uS | at least 1 | yes | `signoff sim crossings/flaramp_crossings.toml gm2dc --corner ff_hot_wp` |
| ff_hot_wp cload=1.5n vout=0.15 | loop | pm | 68.058 deg | at least 45 | yes | `signoff sim crossings/flaramp_crossings.toml loop --corner ff_hot_wp` |
| ff_hot_wp cload=150p vout=0.15 | loop | dc_gain | 82.1404 dB | at least 80 | yes | `signoff sim crossings/flaramp_crossings.toml loop --corner ff_hot_wp` |
| ff_hot_wp cload=1.5n vout=0.15 | loop | heavy_pm | 68.058 deg | at least 50 | yes | `signoff sim crossings/flaramp_crossings.toml loop --corner ff_hot_wp` |
| ff_hot_wp cload=150p | local | local_pm | 31.7934 deg | at least 45 | **no** | `signoff sim crossings/flaramp_crossings.toml local --corner ff_hot_wp` |
| ff_hot_wp cload=1.5n vout=0.15 | step | step | 6.63788 % | at most 25 | yes | `signoff sim crossings/flaramp_crossings.toml step --corner ff_hot_wp` |
| ff_hot_wp cload=1.5n vout=0.15 | step | heavy_step | 6.63788 % | at most 20 | yes | `signoff sim crossings/flaramp_crossings.toml step --corner ff_hot_wp` |
| ff_hot_wp cload=150p vend=0.475 vstart=0.175 | settle | settling_rise | 2.32323 us | at most 12 | yes | `signoff sim crossings/flaramp_crossings.toml settle --corner ff_hot_wp` |
| ff_hot_wp cload=1.5n vend=0.175 vstart=0.475 | settle | settling_fall | 3.89182 us | at most 12 | yes | `signoff sim crossings/flaramp_crossings.toml settle --corner ff_hot_wp` |
| ff_hot_wp cload=1n | ramp | ramp | 0.0985192 mV | at most 0.35 | yes | `signoff sim crossings/flaramp_crossings.toml ramp --corner ff_hot_wp` |
| ff_hot_wp cload=1n | ramp | ramp_1n | 0.0985192 mV | at most 0.28 | yes | `signoff sim crossings/flaramp_crossings.toml ramp --corner ff_hot_wp` |
| ff_hot_wp cload=1.5n | ramp | ramp_load | 0.408544 mV | at most 0.35 | **no** | `signoff sim crossings/flaramp_crossings.toml ramp --corner ff_hot_wp` |
| ff_hot_wp cload=1.5n tr_vdd=1u | startup | startup | 2.57501 us | at most 50 | yes | `signoff sim crossings/flaramp_crossings.toml startup --corner ff_hot_wp` |
| ff_hot_wp cload=100p dir=0 | lightstep | lc_still | 16677 uV | at most 10 | **no** | `signoff sim crossings/flaramp_crossings.toml lightstep --corner ff_hot_wp` |
| ff_hot_wp cload=1.5n vin=0.5 | powerdown | pd_wake | 3.30532 us | at most 20 | yes | `signoff sim crossings/flaramp_crossings.toml powerdown --corner ff_hot_wp` |
| ff_hot_wp cload=1.5n vin=0.5 | powerdown | pd_discharge | 0.00802579 mV | at most 10 | yes | `signoff sim crossings/flaramp_crossings.toml powerdown --corner ff_hot_wp` |
