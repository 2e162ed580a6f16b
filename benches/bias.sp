flaramp bias: fa_bias's core current, start-up leftover and bias voltages after a power-up
* VDD ramps from 0 in {tr_vdd}; the whole IP loads the bias; the input is held at {vout} through
* 1 kohm; OUT drives {cload} through the declared line resistance {rline} (0 for every locked
* row); INN is tied to OUT at the OUT pin. The run lasts 100 us past the ramp (the bias settles
* in about 1 us, OUT in about 10 us), in 4000 steps at most.
* Figures, from the last point of the run:
*   i0_ua        the core's current, I0: MP4's channel current (the PB diode)
*   leftover_pct the start-up injector MS3's current into NG (channel plus drain junction), % of I0
*   ibias_ua     fa_bias's own supply current: the channel currents of its seven PMOS on VDD
*                (MP3 MP4 MS1 MS3 MP5 MP6 MP7A); gate and junction leakage are left out
*   nb_v nc_v pb_v pc_v  the four bias voltages
*   fl_v fr_v    the first stage's sink drains (FL, FR in fa_gm1), which NC sets
* Device currents are read by @-probes on the kit's inner devices, so this bench needs fa_bias as
* a schematic (instance names kept). Any value not computed voids the run (exit 1).
.param vdd=1.2 tr_vdd=1u cload=1n vout=0.3 rline=0
.csparam tr_c={tr_vdd}
.include ../cells/flaramp.spice
VDD vdd 0 PWL(0 0 {tr_vdd} {vdd})
VSS vss 0 0
VIN insrc 0 {vout}
RIN insrc inp 1k
XDUT vdd vss inp out out out flaramp
.if (rline > 0)
RLINE out line {rline}
.else
VLINE out line 0
.endif
CL line 0 {cload}
.tran {(tr_vdd+100u)/4000} {tr_vdd+100u}
.control
set num_threads=1
save v(xdut.nb) v(xdut.nc) v(xdut.pb) v(xdut.pc) v(xdut.xgm1.fl) v(xdut.xgm1.fr)
save @n.xdut.xbias.xmp4.nsg13_lv_pmos[ids] @n.xdut.xbias.xmp3.nsg13_lv_pmos[ids]
save @n.xdut.xbias.xms1.nsg13_lv_pmos[ids] @n.xdut.xbias.xms3.nsg13_lv_pmos[ids]
save @n.xdut.xbias.xms3.nsg13_lv_pmos[idb]
save @n.xdut.xbias.xmp5.nsg13_lv_pmos[ids] @n.xdut.xbias.xmp6.nsg13_lv_pmos[ids]
save @n.xdut.xbias.xmp7a.nsg13_lv_pmos[ids]
run
* every figure starts at a sentinel; one that is not computed keeps it and voids the run
let tend = -1e30
let i0_ua = -1e30
let leftover_pct = -1e30
let ibias_ua = -1e30
let nb_v = -1e30
let nc_v = -1e30
let pb_v = -1e30
let pc_v = -1e30
let fl_v = -1e30
let fr_v = -1e30
let tend = time[length(time)-1]
let n = length(time)-1
let i0_ua = 1e6*abs(@n.xdut.xbias.xmp4.nsg13_lv_pmos[ids][n])
let leftover_pct = 100*(abs(@n.xdut.xbias.xms3.nsg13_lv_pmos[ids][n])+abs(@n.xdut.xbias.xms3.nsg13_lv_pmos[idb][n]))/abs(@n.xdut.xbias.xmp4.nsg13_lv_pmos[ids][n])
let ibias_ua = 1e6*(abs(@n.xdut.xbias.xmp4.nsg13_lv_pmos[ids][n])+abs(@n.xdut.xbias.xmp3.nsg13_lv_pmos[ids][n])+abs(@n.xdut.xbias.xms1.nsg13_lv_pmos[ids][n])+abs(@n.xdut.xbias.xms3.nsg13_lv_pmos[ids][n])+abs(@n.xdut.xbias.xmp5.nsg13_lv_pmos[ids][n])+abs(@n.xdut.xbias.xmp6.nsg13_lv_pmos[ids][n])+abs(@n.xdut.xbias.xmp7a.nsg13_lv_pmos[ids][n]))
let nb_v = v(xdut.nb)[n]
let nc_v = v(xdut.nc)[n]
let pb_v = v(xdut.pb)[n]
let pc_v = v(xdut.pc)[n]
let fl_v = v(xdut.xgm1.fl)[n]
let fr_v = v(xdut.xgm1.fr)[n]
let bad = 0
if tend < 0.999*(tr_c+100e-6)
  echo "ERROR: the run stopped at $&tend s, short of its end"
  let bad = 1
end
if i0_ua < -1e29 | leftover_pct < -1e29 | ibias_ua < -1e29
  echo "ERROR: a device-current figure was not computed"
  let bad = 1
end
if nb_v < -1e29 | nc_v < -1e29 | pb_v < -1e29 | pc_v < -1e29 | fl_v < -1e29 | fr_v < -1e29
  echo "ERROR: a voltage figure was not computed"
  let bad = 1
end
if bad > 0
  quit 1
end
echo "i0_ua = $&i0_ua"
echo "leftover_pct = $&leftover_pct"
echo "ibias_ua = $&ibias_ua"
echo "nb_v = $&nb_v"
echo "nc_v = $&nc_v"
echo "pb_v = $&pb_v"
echo "pc_v = $&pc_v"
echo "fl_v = $&fl_v"
echo "fr_v = $&fr_v"
.endc
.end
