flaramp noise: output noise density of the unity-gain buffer at {vout} into {cload}
* Figures (scripts/noise.py): en_10_nv, en_1k_nv, en_100k_nv (nV/sqrt(Hz) at OUT),
* vn_rms_uv and vn_1k_1m_uv, the output noise integrated from 1 Hz to 10 MHz and from 1 kHz to
* 1 MHz, and each device group's share of the latter with its density at 1 kHz. ngspice's
* devices make no noise in transient, so every figure is an estimate from .noise at the
* power-up's operating point.
* RIN is noiseless (noisy=0) so that the figures are the IP's own; its 1 kohm alone would add
* 4 nV/sqrt(Hz).
.param vdd=1.2 vout=0.3 cload=1n rline=0
.include ../cells/flaramp.spice
VDD vdd 0 DC {vdd} PWL(0 0 10u {vdd})
VSS vss 0 0
VIN insrc 0 DC {vout} AC 1
RIN insrc inp 1k noisy=0
XDUT vdd vss inp out out out vdd flaramp
.if (rline > 0)
RLINE out line {rline}
.else
VLINE out line 0
.endif
CL line 0 {cload}

* RPPD NOISE CHECK
* A kit rppd of fa_bias's Rs alone, fed a DC current: its noise density must be that of 4kTR,
* else the kit's resistors are silent in .noise and the run writes no data. BTEMP reads the
* run's temperature in C. ICHK has a constant PWL because optran takes a source's transient
* value, and a DC-only current source enters it as 0.
ICHK 0 rchk DC 1u AC 1 PWL(0 1u 1 1u)
XRCHK rchk 0 0 rppd w=0.5u l=58u b=4
BTEMP tcheck 0 V=temper

.csparam vdd_cs={vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 2n 40u 0 2n
meas tran out_pp pp v(out) from=30u to=40u
meas tran out_end find v(out) at=40u
set out_end_v = "$&out_end"
set out_pp_v = "$&out_pp"

alter @vdd[pwl] = [ 0 $&vdd_cs 1 $&vdd_cs ]
optran 0 0 0 20n 40u 10u
op
let op_gap = abs(v(out) - $out_end_v)
let r_check = v(rchk)/1e-6
let en_thermal = sqrt(4*1.380649e-23*(v(tcheck) + 273.15)*r_check)
set r_check_v = "$&r_check"
set en_thermal_v = "$&en_thermal"
echo "# operating point: v(out) = $&v(out) V; power-up end $out_end_v V"
if $out_pp_v gt 5e-4
  echo "# power-up did not settle: v(out) moved $out_pp_v V in its last 10 us; no noise data written"
else
 if op_gap gt 2e-5
  echo "# the noise analysis' operating point is not the power-up's end: no noise data written"
 else

  * rppd check
  noise v(rchk) ichk dec 1 100k 1meg
  setplot previous
  let en_check = onoise_spectrum[0]
  let check_ratio = en_check/$en_thermal_v
  echo "# rppd check: $&en_check V/sqrt(Hz) at 100 kHz against sqrt(4kTR) $en_thermal_v (R = $r_check_v ohm)"
  if abs(check_ratio - 1) gt 0.05
   echo "# the kit's rppd does not make its thermal noise in .noise: no noise data written"
  else

   * output noise
   noise v(out) vin dec 20 1 10meg
   let vn_ngspice_uv = onoise_total*1e6
   echo "vn_ngspice_uv = $&vn_ngspice_uv"
   setplot previous
   wrdata noise.dat onoise_spectrum inoise_spectrum

   * device contributions
   * The last argument makes .noise keep every device's and every generator's spectrum; they
   * are many, so this second run spans only the band of the shares.
   noise v(out) vin dec 20 1k 1meg 1
   setplot previous
   set filetype=ascii
   write noise_devices.raw
  end
 end
end
.endc
.end
