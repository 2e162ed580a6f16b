flaramp gm2dc: the second stage's sign, dI(ML)/dV1 where ML balances MP
* OUT is held by sources, so {rline} is declared for the rows and loads nothing.
.param vdd=1.2 vout=0.3 rline=0
.include ../cells/fa_bias.spice
.include ../cells/fa_gm2.spice
.include ../cells/fa_out.spice
VDD vdd 0 {vdd}
VSS vss 0 0
VV1 v1 0 {vdd-0.37}
VV1MP v1mp 0 {vdd-0.37}
VOUTA outa 0 {vout}
VOUTB outb 0 {vout}
XBIAS vdd vss vdd ENB NB NC PB PC fa_bias
XGM2 vdd vss v1 V2 R NB PB fa_gm2

* TWO OUTPUT STAGES ON V2
* XOUTA's V1 is the swept node. XOUTB's V1 is held at XOUTA's balance by the second sweep, so
* MP's current stays fixed and the change in VOUTB's current is ML's alone.
XOUTA vdd vss v1 V2 outa R NB vdd ENB fa_out
XOUTB vdd vss v1mp V2 outb RB vss vdd ENB fa_out

.csparam v1lo={vdd-0.6}
.csparam v1hi={vdd-0.2}
.control
set num_threads=1

* Plain DC operating points are safe here because the start-up holds the core out of its zero
* state. A dead bias would leave ML off and the slope at zero, a failing figure.
dc vv1 $&v1lo $&v1hi 1m
* i(vouta) flows from outa through VOUTA to ground: I(MP) - I(ML) of XOUTA
meas dc v1_bal when i(vouta)=0
set v1b = "$&v1_bal"
alter vv1mp dc = $v1b
dc vv1 $&v1lo $&v1hi 1m
* i(voutb) = I(MP) - I(ML) of XOUTB, with I(MP) held: dI(ML)/dV1 = -d i(voutb)/dV1
let slope = -deriv(i(voutb))
meas dc diml_dv1 find slope at=$v1b
let diml_dv1_us = diml_dv1*1e6
echo "diml_dv1_us = $&diml_dv1_us"
echo "v1_bal_v = $v1b"
.endc
.end
