flaramp powerdown: EN low and the wake-up that follows
.param vdd=1.2 cload=1.5n rline=0 vin=0.3 tlow=40u ramp=0
.param toff=20u
.param ton={toff+tlow}
* With {ramp} = 1 the input is the 10-bit ramp and EN falls in the middle of it. Either way the
* input returns to 0.3 V at 30 us, the level of the wake-up.
.param v0={ramp*0.15+(1-ramp)*vin}
.param v1={ramp*0.5+(1-ramp)*vin}
VDD vdd 0 PWL(0 0 2u {vdd})
VSS vss 0 0
VEN ensrc 0 PWL(0 0 2u {vdd} {toff} {vdd} {toff+10n} 0 {ton} 0 {ton+10n} {vdd})
REN ensrc en 1k
VIN insrc 0 PWL(0 {v0} 15u {v0} 25.24u {v1} 30u {v1} 30.01u 0.3)
RIN insrc inp 1k
XDUT vdd vss inp out out out en flaramp
.include ../cells/flaramp.spice
.if (rline > 0)
RLINE out line {rline}
.else
VLINE out line 0
.endif
CL line 0 {cload}
.csparam toff_cs={toff}
.csparam ton_cs={ton}
.csparam tlow_cs={tlow}
.csparam tstop_cs={toff+tlow+25u}
.csparam tsave_cs={toff+20n}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(en) v(out) i(vdd)
* Saved from 20 ns after EN's fall, so that ready.py takes EN's rise as the first edge.
tran 10n $&tstop_cs $&tsave_cs 10n
let idd = -i(vdd)
* the EN-low figures need EN low for at least 30 us; a failed measure voids the run
if tlow_cs gt 30e-6
  let t_out = toff_cs + 20e-6
  let t_i0 = ton_cs - 10e-6
  meas tran out_off find v(out) at=$&t_out
  meas tran idd_off avg idd from=$&t_i0 to=$&ton_cs
  let out_off_mv = abs(out_off)*1e3
  let idd_off_na = idd_off*1e9
  echo "out_off_mv = $&out_off_mv"
  echo "idd_off_na = $&idd_off_na"
end
wrdata wake.dat v(en) v(out)
.endc
.end
