flaramp lightstep: 300 mV steps at light load, and whether OUT is still afterwards
.param vdd=1.2 cload=150p rline=0 dir=0
.param vstart={0.175+0.3*dir}
.param vend={0.475-0.3*dir}
VDD vdd 0 PWL(0 0 2u {vdd})
VSS vss 0 0
VIN insrc 0 PWL(0 {vstart} 12u {vstart} 12.01u {vend})
RIN insrc inp 1k
XDUT vdd vss inp out out out vdd flaramp
.include ../cells/flaramp.spice
.if (rline > 0)
RLINE out line {rline}
.else
VLINE out line 0
.endif
CL line 0 {cload}

* SENSE COPIES OF MP AND ML
* Kit devices of MP's and ML's size whose gates follow V1 and V2 and whose drains follow OUT
* through unity-gain VCVS give GmT without probing a device, so the bench runs on the extracted
* core too.
ESVDD svdd 0 vdd 0 1
ESV1 sv1 0 xdut.v1 0 1
ESV2 sv2 0 xdut.v2 0 1
ESOUT sout 0 out 0 1
XSMP sout sv1 svdd svdd sg13_lv_pmos w=12u l=1u ng=12
XSML sout sv2 0 0 sg13_lv_nmos w=48u l=2u ng=12

.control
set num_threads=1
save v(out) @n.xsmp.nsg13_lv_pmos[gm] @n.xsml.nsg13_lv_nmos[gm]
* Steps of 2 ns at most, so that a ring of tens of MHz is not damped numerically.
tran 2n 27u 9u 2n
let gmt = @n.xsmp.nsg13_lv_pmos[gm] + @n.xsml.nsg13_lv_nmos[gm]
* a failed measure voids the run
meas tran out_pp pp v(out) from=22u to=27u
meas tran gmt_q find gmt at=11.9u
meas tran gmt_max max gmt from=11.9u to=27u
let out_pp_uv = out_pp*1e6
let gmt_q_us = gmt_q*1e6
let gmt_peak = gmt_max/gmt_q
let gm_rule_db = db(gmt_peak) + 6
echo "out_pp_uv = $&out_pp_uv"
echo "gmt_q_us = $&gmt_q_us"
echo "gmt_peak = $&gmt_peak"
echo "gm_rule_db = $&gm_rule_db"
.endc
.end
