tian_line: one-pole loop into a series-R load with a capacitive feedthrough across the break
* G1 sinks gm*v(inn) from OUT (RO || CO); the load is RS in series with CL (a line: a zero at
* 1/(2 pi RS CL)); INN is loaded by RI || CI; CF couples INN to OUT. In two-port terms
* T = (gm - 2 s CF) / (1/RO + 1/RI + s (CO + CI + 2 CF) + s CL / (1 + s RS CL)).
* A0 = 50 (33.98 dB), unity gain near 15.6 kHz. Above the line's zero |T| rests at gm RS
* (-40 dB), then rises from the right-half-plane zero gm/(2 CF) (8 MHz) to the level
* 2 CF/(CO + CI + 2 CF) (-20.83 dB) once the capacitances take over (72 MHz); the phase
* tends to -180 degrees from above and never reaches it, so the gain margin is that level.
* Values are plain numbers: tests/test_loopgain.py reads these .param lines.
.param gm=1e-4 ro=1e6 co=10e-12 ri=1e6 ci=10e-12 cf=1e-12 rs=100 cl=1e-9
G1 out 0 inn 0 {gm}
RO out 0 {ro}
CO out 0 {co}
RS out line {rs}
CL line 0 {cl}
RI inn 0 {ri}
CI inn 0 {ci}
CF inn out {cf}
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
