tian_3pole: three equal poles, loaded at the break, with a known gain margin (test fixture)
* Three inverting transconductor stages, each into R || C with its pole at 100 kHz; the last
* drives OUT (RO || CO), loaded through the break by INN's RI || CI.
* T = gm1 R1 gm2 R2 gm3 (RO||RI) / (1 + s/p)^3 with A0 = 2 * 1 * 2 = 4 (12.04 dB):
* the phase reaches -180 degrees at sqrt(3) p = 173.2 kHz, where |T| = A0/8 = 1/2, so
* GM = 20 log10(2) = 6.02 dB; unity gain at p sqrt(4^(2/3) - 1) = 123.3 kHz, PM = 27.1 deg.
.param gm1=1e-3 r1=2e3 c1=7.9577472e-10 gm2=1e-3 r2=1e3 c2=1.5915494e-9
.param gm3=1e-3 ro=4e3 co=5e-10 ri=4e3 ci=2.9577472e-10
G1 n1 0 inn 0 {gm1}
R1 n1 0 {r1}
C1 n1 0 {c1}
G2 n2 0 n1 0 {gm2}
R2 n2 0 {r2}
C2 n2 0 {c2}
G3 out 0 n2 0 {gm3}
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
