flaramp psrr: supply rejection of the unity-gain buffer at {vout} into {cload}
.param vdd=1.2 vout=0.3 cload=1n rline=0
.include ../cells/flaramp.spice
VDD vdd 0 DC {vdd} AC 1 PWL(0 0 10u {vdd})
VSS vss 0 0
VIN insrc 0 DC {vout} AC 0
RIN insrc inp 1k
XDUT vdd vss inp out out out vdd flaramp
.if (rline > 0)
RLINE out line {rline}
.else
VLINE out line 0
.endif
CL line 0 {cload}
.csparam vdd_cs={vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(out) v(vdd)

* POWER-UP
tran 2n 40u 0 2n
meas tran out_pp pp v(out) from=30u to=40u
meas tran out_end find v(out) at=40u
set out_end_v = "$&out_end"
set out_pp_v = "$&out_pp"

* OPERATING POINT
* As in the loop bench, the AC run's transient operating point must land on the end of a
* power-up that ended still, or no data is written.
alter @vdd[pwl] = [ 0 $&vdd_cs 1 $&vdd_cs ]
optran 0 0 0 20n 40u 10u
op
let op_gap = abs(v(out) - $out_end_v)
echo "# operating point: v(out) = $&v(out) V; power-up end $out_end_v V"
if $out_pp_v gt 5e-4
  echo "# power-up did not settle: v(out) moved $out_pp_v V in its last 10 us; no PSRR data written"
else
 if op_gap gt 2e-5
  echo "# the AC operating point is not the power-up's end: no PSRR data written"
 else
  ac dec 20 1 100meg
  wrdata psrr.dat v(vdd) v(out)
 end
end
.endc
.end
