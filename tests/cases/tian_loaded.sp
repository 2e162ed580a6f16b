tian_loaded: one-pole loop loaded on both sides of the break (test fixture for loopgain.py)
* An ideal transconductor G1 (inverting: it sinks gm*v(inn) from OUT) drives OUT, which has a
* finite output resistance RO || CO; the driven node INN is loaded by RI || CI. The return ratio
* is T = gm / (1/RO + 1/RI + s (CO + CI)): A0 = gm*(RO||RI) = 50 (33.98 dB), one pole at
* 1/(2 pi (RO||RI)(CO+CI)) = 15.92 kHz. With RO = RI the voltage-only and current-only
* ratios both read gm*RO + 1 = 101 (40.09 dB) at DC: a wrong formula shows.
* Values are plain numbers: tests/test_loopgain.py reads these .param lines.
.param gm=10e-3 ro=10e3 co=1e-9 ri=10e3 ci=1e-9
G1 out 0 inn 0 {gm}
RO out 0 {ro}
CO out 0 {co}
RI inn 0 {ri}
CI inn 0 {ci}
* Tian probe: OUT drives INN through VTIAN; ITIAN injects into OUT.
VTIAN out inn DC 0 AC 1
ITIAN 0 out DC 0 AC 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
alter vtian acmag=1
alter itian acmag=0
ac dec 40 0.1 10g
set tian_run1 = $curplot
alter vtian acmag=0
alter itian acmag=1
ac dec 40 0.1 10g
let tian_vx1 = {$tian_run1}.v(out)
let tian_va1 = {$tian_run1}.v(inn)
let tian_i1 = {$tian_run1}.i(vtian)
let tian_vx2 = v(out)
let tian_va2 = v(inn)
let tian_i2 = i(vtian)
wrdata tian.dat tian_vx1 tian_va1 tian_i1 tian_vx2 tian_va2 tian_i2
.endc
.end
