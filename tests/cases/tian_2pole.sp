tian_2pole: two-pole loop, loaded at the break, with a known phase margin (test fixture)
* Stage 1: G1 sinks gm1*v(inn) from N1 (R1 || C1): gain -gm1*R1, pole 1/(2 pi R1 C1).
* Stage 2: G2 sources gm2*v(n1) into OUT (RO || CO), and OUT is loaded through the break by
* INN's RI || CI: gain +gm2*(RO||RI), pole 1/(2 pi (RO||RI)(CO+CI)).
* T = gm1 R1 / (1 + s R1 C1) * gm2 / (1/RO + 1/RI + s (CO + CI)): A0 = 1e4 (80 dB), poles at
* 100 Hz and 0.995 MHz, unity gain near 0.79 MHz with about 52 degrees of phase margin
* (tests/test_loopgain.py computes the exact figures from these values).
.param gm1=1e-3 r1=1e6 c1=1.5915494e-9 gm2=1e-3 ro=20e3 co=10e-12 ri=20e3 ci=6e-12
G1 n1 0 inn 0 {gm1}
R1 n1 0 {r1}
C1 n1 0 {c1}
G2 0 out n1 0 {gm2}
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
