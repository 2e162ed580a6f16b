flaramp local: the multiplier's local loop, broken at OUTC (Cb's return) by Tian's probe
.param vdd=1.2 vout=0.3 cload=150p rline=0 iload=0
.include ../cells/flaramp.spice
.include line.inc
VDD vdd 0 DC {vdd} PWL(0 0 2u {vdd})
VSS vss 0 0
VIN insrc 0 DC {vout}
RIN insrc inp 1k
* The probe stands between OUT and OUTC (Cb's return), the one point that the local loop passes.
XDUT vdd vss inp out out cbo vdd flaramp
VTIAN out cbo DC 0 AC 1
ITIAN 0 out DC 0 AC 0
.if (rline > 0)
XLINE out line ramp_line rtotal={rline} ctotal={cload}
.else
VLINE out line 0
CL line 0 {cload}
.endif
* optran takes a source's transient value, and a DC-only current source entered it as 0, so the
* load has a constant PWL too.
ILOAD line 0 DC {iload} PWL(0 {iload} 1 {iload})
.csparam vdd_cs={vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(out) v(cbo) i(vtian)

* POWER-UP
* Steps of 3 ns at most, so that gear does not damp a ring of tens of MHz numerically.
tran 3n 15u 0 3n
meas tran out_pp pp v(out) from=11u to=15u
meas tran out_end find v(out) at=15u
set out_end_v = "$&out_end"
set out_pp_v = "$&out_pp"

* OPERATING POINT
* optran repeats the power-up with VDD at its final value. Its operating point must land on the
* end of a still power-up (v(out) within 20 uV), or no loop data is written and the run fails.
alter @vdd[pwl] = [ 0 $&vdd_cs 1 $&vdd_cs ]
optran 0 0 0 20n 15u 2u
op
let op_gap = abs(v(out) - $out_end_v)
echo "# operating point: v(out) = $&v(out) V; power-up end $out_end_v V"
if $out_pp_v gt 5e-4
  echo "# power-up did not settle: v(out) moved $out_pp_v V in its last 4 us; no loop data written"
else
 if op_gap gt 2e-5
  echo "# the AC operating point is not the power-up's end: no loop data written"
 else

  * TIAN'S PROBE
  alter vtian acmag=1
  alter itian acmag=0
  ac dec 40 0.1 10g
  set tian_run1 = $curplot
  alter vtian acmag=0
  alter itian acmag=1
  ac dec 40 0.1 10g
  let tian_vx1 = {$tian_run1}.v(out)
  let tian_va1 = {$tian_run1}.v(cbo)
  let tian_i1 = {$tian_run1}.i(vtian)
  let tian_vx2 = v(out)
  let tian_va2 = v(cbo)
  let tian_i2 = i(vtian)
  wrdata tian.dat tian_vx1 tian_va1 tian_i1 tian_vx2 tian_va2 tian_i2
 end
end
.endc
.end
