flaramp bias: fa_bias's core current, start-up leftover and bias voltages after a power-up
.param vdd=1.2 tr_vdd=1u cload=1n vout=0.3 rline=0
.csparam tr_c={tr_vdd}
.include ../cells/flaramp.spice
VDD vdd 0 PWL(0 0 {tr_vdd} {vdd})
VSS vss 0 0
VIN insrc 0 {vout}
RIN insrc inp 1k
XDUT vdd vss inp out out out vdd flaramp
.if (rline > 0)
RLINE out line {rline}
.else
VLINE out line 0
.endif
CL line 0 {cload}

* SENSE COPIES
* Each copy is a kit device of the sensed one's size whose terminals follow the original's nets
* through unity-gain VCVS, so it carries the same current without loading the IP; a 0 V source
* in the sensed terminal reads it. Nets are probed, never devices, so the bench runs on the
* extracted core too.
ESVDD svdd 0 vdd 0 1
ESPB spb 0 xdut.pb 0 1

* MN1 (drain and gate on NG) and MN2's gate, the currents that leave NG
ENG1 sng1 0 xdut.xbias.ng 0 1
XSMN1 dmn1 dmn1 0 0 sg13_lv_nmos w=10u l=2u ng=1
VSMN1 sng1 dmn1 0
ENG2 sng2 0 xdut.xbias.ng 0 1
ENS sns 0 xdut.xbias.ns 0 1
XSMN2 spb gmn2 sns 0 sg13_lv_nmos w=80u l=2u ng=8
VSMN2 sng2 gmn2 0

* MP3, the core's mirror into NG, and MS3, the injector
ENG3 sng3 0 xdut.xbias.ng 0 1
XSMP3 dmp3 spb svdd svdd sg13_lv_pmos w=10u l=2u ng=2
VSMP3 dmp3 sng3 0
ES3 ss3 0 xdut.xbias.s 0 1
ENG4 sng4 0 xdut.xbias.ng 0 1
XSMS3 dms3 ss3 svdd svdd sg13_lv_pmos w=0.5u l=2u ng=1
VSMS3 dms3 sng4 0

* MP4 (I0), MS1, MP5, MP6 and MP7A, the rest of fa_bias's supply current
EPB4 spb4 0 xdut.pb 0 1
XSMP4 dmp4 spb svdd svdd sg13_lv_pmos w=10u l=2u ng=2
VSMP4 dmp4 spb4 0
ES1 ss1 0 xdut.xbias.s 0 1
XSMS1 dms1 spb svdd svdd sg13_lv_pmos w=10u l=2u ng=2
VSMS1 dms1 ss1 0
ENB snb 0 xdut.nb 0 1
XSMP5 dmp5 spb svdd svdd sg13_lv_pmos w=10u l=2u ng=2
VSMP5 dmp5 snb 0
ENC snc 0 xdut.nc 0 1
XSMP6 dmp6 spb svdd svdd sg13_lv_pmos w=10u l=2u ng=2
VSMP6 dmp6 snc 0
EPC spc 0 xdut.pc 0 1
EPCM spcm 0 xdut.xbias.pcm 0 1
XSMP7A dmp7a spc svdd svdd sg13_lv_pmos w=0.15u l=0.8u ng=1
VSMP7A dmp7a spcm 0

* The figures are read at the last point, 100 us past the ramp, because the bias takes about
* 1 us to settle and OUT about 10 us.
.tran {(tr_vdd+100u)/4000} {tr_vdd+100u}
.control
set num_threads=1
save v(xdut.nb) v(xdut.nc) v(xdut.pb) v(xdut.pc) v(xdut.xgm1.fl) v(xdut.xgm1.fr)
save i(vsmn1) i(vsmn2) i(vsmp4) i(vsmp3) i(vsms1) i(vsms3) i(vsmp5) i(vsmp6) i(vsmp7a)
run

* FIGURES
* Every figure starts at a sentinel, so one that is not computed keeps it and voids the run.
let tend = -1e30
let i0_ua = -1e30
let leftover_pct = -1e30
let inject_pct = -1e30
let ibias_ua = -1e30
let nb_v = -1e30
let nc_v = -1e30
let pb_v = -1e30
let pc_v = -1e30
let fl_v = -1e30
let fr_v = -1e30
let tend = time[length(time)-1]
let n = length(time)-1
let i0_ua = 1e6*i(vsmp4)[n]
let leftover_pct = 100*abs(i(vsmn1)[n]+i(vsmn2)[n]-i(vsmp3)[n])/i(vsmp4)[n]
let inject_pct = 100*abs(i(vsms3)[n])/i(vsmp4)[n]
let ibias_ua = 1e6*(i(vsmp4)[n]+i(vsmp3)[n]+i(vsms1)[n]+i(vsms3)[n]+i(vsmp5)[n]+i(vsmp6)[n]+i(vsmp7a)[n])
let nb_v = v(xdut.nb)[n]
let nc_v = v(xdut.nc)[n]
let pb_v = v(xdut.pb)[n]
let pc_v = v(xdut.pc)[n]
let fl_v = v(xdut.xgm1.fl)[n]
let fr_v = v(xdut.xgm1.fr)[n]

* CHECKS
let bad = 0
if tend < 0.999*(tr_c+100e-6)
  echo "ERROR: the run stopped at $&tend s, short of its end"
  let bad = 1
end
if i0_ua < -1e29 | leftover_pct < -1e29 | inject_pct < -1e29 | ibias_ua < -1e29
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
echo "inject_pct = $&inject_pct"
echo "ibias_ua = $&ibias_ua"
echo "nb_v = $&nb_v"
echo "nc_v = $&nc_v"
echo "pb_v = $&pb_v"
echo "pc_v = $&pc_v"
echo "fl_v = $&fl_v"
echo "fr_v = $&fr_v"
.endc
.end
