flaramp bias: fa_bias's core current, start-up leftover and bias voltages after a power-up
* VDD ramps from 0 in {tr_vdd}; the whole IP loads the bias; the input is held at {vout} through
* 1 kohm; OUT drives {cload} through the declared line resistance {rline} (0 for every locked
* row); INN and OUTC are tied to OUT at the OUT pin. The run lasts 100 us past the ramp (the bias
* settles in about 1 us, OUT in about 10 us), in 4000 steps at most.
* Figures, from the last point of the run:
*   i0_ua        the core's current, I0: MP4's current (the PB diode)
*   leftover_pct what NG takes beyond the core's mirror MP3, % of I0: MN1's current (drain and
*                gate) and MN2's gate current, less MP3's. That is the start-up injector MS3's
*                current whatever MS3's gate is wired to (a slip there shows); the run's own
*                residual at NG sets a floor well under a pA.
*   inject_pct   MS3's drain current alone, % of I0, from a copy whose gate follows S: exact
*                down to fA, but only for MS3 wired as in the schematic
*   ibias_ua     fa_bias's own supply current: the currents of its seven PMOS on VDD
*                (MP3 MP4 MS1 MS3 MP5 MP6 MP7A)
*   nb_v nc_v pb_v pc_v  the four bias voltages
*   fl_v fr_v    the first stage's sink drains (FL, FR in fa_gm1), which NC sets
* Device currents are read from sense copies outside the IP: a kit device of the same size as
* the one sensed, its terminals driven by unity-gain VCVS copies of the original's nets, so it
* carries the same current and loads no node of the IP. Only net names are probed, so the
* bench runs on an extracted netlist too. Any value not computed voids the run (exit 1).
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
* Each copy's terminals follow the original's nets through unity-gain VCVS, and a 0 V source in
* the sensed terminal reads its current.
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

.tran {(tr_vdd+100u)/4000} {tr_vdd+100u}
.control
set num_threads=1
save v(xdut.nb) v(xdut.nc) v(xdut.pb) v(xdut.pc) v(xdut.xgm1.fl) v(xdut.xgm1.fr)
save i(vsmn1) i(vsmn2) i(vsmp4) i(vsmp3) i(vsms1) i(vsms3) i(vsmp5) i(vsmp6) i(vsmp7a)
run
* every figure starts at a sentinel; one that is not computed keeps it and voids the run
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
