flaramp noise: output noise density of the unity-gain buffer at {vout} into {cload}
.param vdd=1.2 vout=0.3 cload=1n rline=0
.include ../cells/flaramp.spice
VDD vdd 0 DC {vdd} PWL(0 0 10u {vdd})
VSS vss 0 0
VIN insrc 0 DC {vout} AC 1
* the source's 1 kohm is noiseless, so that the figures are the IP's own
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

* COPY SPLIT
* Every device outside fa_bias whose gate is on NB, NC, PB or PC (a copy) can be made deaf to its
* line: a noiseless VCCS of the copy's gm, from drain to source, driven by the line's deviation
* from its operating point, cancels the copy's response while its gate still loads the line.
* E<group> makes its group deaf at gain 1 and leaves it hearing at 0; the G sources stay at zero
* gain until the noise runs of the split, so the other figures see the plain circuit.
* The split and Rb's formula read the schematic's devices, which the extracted core renumbers.
* RDANGRB marks them: Rb's thermal node (held by the kit's model) exists on the schematic only,
* and on the extracted core the resistor alone pulls it to VDANG's -1 V. The other RDANG
* resistors keep a renamed inner node from leaving its VCCS floating.
VREFNB refnb 0 0
VREFPB refpb 0 0
VREFNC refnc 0 0
VREFPC refpc 0 0
ESINKS dsinks 0 xdut.nb refnb 0
ETAIL dtail 0 xdut.pb refpb 0
ECLASSAB dclassab 0 xdut.nb refnb 0
ECLASSABP dclassabp 0 xdut.pb refpb 0
EBLEEDERS dbleeders 0 xdut.nb refnb 0
ENCASC dncasc 0 xdut.nc refnc 0
EPCASC dpcasc 0 xdut.pc refpc 0
GMSL vss xdut.xgm1.fl dsinks 0 0
GMSR vss xdut.xgm1.fr dsinks 0 0
GMT vdd xdut.xgm1.cs dtail 0 0
GMTQ vss xdut.xgm2.sq dclassab 0 0
GMNR vss xdut.r dclassab 0 0
GMPF vdd xdut.v2 dclassabp 0 0
GMBL vss xdut.xgm1.d7 dbleeders 0 0
GMBR vss xdut.xgm1.d8 dbleeders 0 0
GMCL xdut.xgm1.fl xdut.xgm1.y dncasc 0 0
GMCR xdut.xgm1.fr xdut.v1 dncasc 0 0
GM7C xdut.xgm1.d7 xdut.xgm1.y dpcasc 0 0
GM8C xdut.xgm1.d8 xdut.v1 dpcasc 0 0
VDANG vdang 0 -1
RDANGFL xdut.xgm1.fl vdang 1e12 noisy=0
RDANGFR xdut.xgm1.fr vdang 1e12 noisy=0
RDANGCS xdut.xgm1.cs vdang 1e12 noisy=0
RDANGD7 xdut.xgm1.d7 vdang 1e12 noisy=0
RDANGD8 xdut.xgm1.d8 vdang 1e12 noisy=0
RDANGY xdut.xgm1.y vdang 1e12 noisy=0
RDANGSQ xdut.xgm2.sq vdang 1e12 noisy=0
RDANGRB xdut.xgm1.xrb.dt vdang 1e12 noisy=0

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
set out_op_v = "$&v(out)"
set nb_v = "$&v(xdut.nb)"
set pb_v = "$&v(xdut.pb)"
set nc_v = "$&v(xdut.nc)"
set pc_v = "$&v(xdut.pc)"
let missing = (v(xdut.xgm1.fl) lt -0.5) + (v(xdut.xgm1.fr) lt -0.5) + (v(xdut.xgm1.cs) lt -0.5) + (v(xdut.xgm1.d7) lt -0.5) + (v(xdut.xgm1.d8) lt -0.5) + (v(xdut.xgm1.y) lt -0.5) + (v(xdut.xgm2.sq) lt -0.5)
set missing_v = "$&missing"
let renumbered = v(xdut.xgm1.xrb.dt) lt -0.5
set renumbered_v = "$&renumbered"
let split_off = renumbered + missing
set split_off_v = "$&split_off"
set temp_v = "$&v(tcheck)"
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

   if $renumbered_v gt 0
    echo "# the devices are renumbered (extracted core): no copy split, no Rb formula"
   end
   if $missing_v gt 0
    echo "# $missing_v inner nodes of the copy split are not in this netlist: no copy split, no Rb formula"
   end
   if $split_off_v eq 0

    * OPERATING POINT OF RB'S FORMULA
    setplot new
    let temp_c = $temp_v
    let rb_ohm = @n.xdut.xgm1.xrb.nr1[r_dc]
    let rchk_ohm = @n.xrchk.nr1[r_dc]
    let rchk_vi_ohm = $r_check_v
    let gm_m7 = @n.xdut.xgm1.xm7.nsg13_lv_pmos[gm]
    let gm_m8 = @n.xdut.xgm1.xm8.nsg13_lv_pmos[gm]
    let gm_mi1 = @n.xdut.xgm1.xmi1.nsg13_lv_pmos[gm]
    let gm_mi2 = @n.xdut.xgm1.xmi2.nsg13_lv_pmos[gm]
    write noise_op.raw temp_c rb_ohm rchk_ohm rchk_vi_ohm gm_m7 gm_m8 gm_mi1 gm_mi2

    * COPY SPLIT
    * Each copy's VCCS takes that copy's gm; the lines' references sit at the operating point.
    let gm_msl = @n.xdut.xgm1.xmsl.nsg13_lv_nmos[gm]
    let gm_msr = @n.xdut.xgm1.xmsr.nsg13_lv_nmos[gm]
    let gm_mt = @n.xdut.xgm1.xmt.nsg13_lv_pmos[gm]
    let gm_mtq = @n.xdut.xgm2.xmtq.nsg13_lv_nmos[gm]
    let gm_mnr = @n.xdut.xout.xmnr.nsg13_lv_nmos[gm]
    let gm_mpf = @n.xdut.xgm2.xmpf.nsg13_lv_pmos[gm]
    let gm_mbl = @n.xdut.xgm1.xmbl.nsg13_lv_nmos[gm]
    let gm_mbr = @n.xdut.xgm1.xmbr.nsg13_lv_nmos[gm]
    let gm_mcl = @n.xdut.xgm1.xmcl.nsg13_lv_nmos[gm]
    let gm_mcr = @n.xdut.xgm1.xmcr.nsg13_lv_nmos[gm]
    let gm_m7c = @n.xdut.xgm1.xm7c.nsg13_lv_pmos[gm]
    let gm_m8c = @n.xdut.xgm1.xm8c.nsg13_lv_pmos[gm]
    alter gmsl gain = $&gm_msl
    alter gmsr gain = $&gm_msr
    alter gmt gain = $&gm_mt
    alter gmtq gain = $&gm_mtq
    alter gmnr gain = $&gm_mnr
    alter gmpf gain = $&gm_mpf
    alter gmbl gain = $&gm_mbl
    alter gmbr gain = $&gm_mbr
    alter gmcl gain = $&gm_mcl
    alter gmcr gain = $&gm_mcr
    alter gm7c gain = $&gm_m7c
    alter gm8c gain = $&gm_m8c
    alter vrefnb dc = $nb_v
    alter vrefpb dc = $pb_v
    alter vrefnc dc = $nc_v
    alter vrefpc dc = $pc_v

    * Runs: a group alone hears its line (alone) or a group alone is deaf (deaf). The group
    * nothing gives every copy deaf (alone) and every copy hearing (deaf). The vectors are
    * defined again in each run because every analysis changes the current plot.
    foreach mode alone deaf
     foreach group nothing sinks tail classab bleeders ncasc pcasc
      let alone = 1
      let deaf = 0
      let others = $mode
      let ksinks = others
      let ktail = others
      let kclassab = others
      let kbleeders = others
      let kncasc = others
      let kpcasc = others
      let k{$group} = 1 - others
      alter esinks gain = $&ksinks
      alter etail gain = $&ktail
      alter eclassab gain = $&kclassab
      alter eclassabp gain = $&kclassab
      alter ebleeders gain = $&kbleeders
      alter encasc gain = $&kncasc
      alter epcasc gain = $&kpcasc

      * The VCCSs carry no DC current at the operating point, so it must not move.
      op
      let split_gap = abs(v(out) - $out_op_v) + abs(v(xdut.nb) - $nb_v) + abs(v(xdut.pb) - $pb_v) + abs(v(xdut.nc) - $nc_v) + abs(v(xdut.pc) - $pc_v)
      if split_gap gt 2e-5
       echo "# copy split, {$mode} {$group}: the operating point moved by $&split_gap V; no data written"
      else
       noise v(out) vin dec 20 1k 1meg 1
       setplot previous
       write copies_{$mode}_{$group}.raw
      end
     end
    end
   end
  end
 end
end
.endc
.end
