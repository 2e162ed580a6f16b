.subckt fa_gm1 VDD VSS INP INN V1 OUT NB NC PB PC
* TAIL AND INPUT PAIR
* 24 PB units, 12 uA: Gm1 about 0.15 mS sets GBW with Cm
XMT CS PB VDD VDD sg13_lv_pmos w=240u l=2u ng=48
* weak inversion at 6 uA a side, own well on CS; 72 um2 a device for offset
XMI1 FL INN CS CS sg13_lv_pmos w=72u l=1u ng=8
XMI2 FR INP CS CS sg13_lv_pmos w=72u l=1u ng=8
* SINKS AND NMOS CASCODES
* 28 NB units, 14 uA: the cascode's 8 uA plus half the tail; 42 um2 at gm/I near 12
XMSL FL NB VSS VSS sg13_lv_nmos w=14u l=3u ng=28
XMSR FR NB VSS VSS sg13_lv_nmos w=14u l=3u ng=28
* density of the NC replica in fa_bias, so FL and FR sit just above the sinks' knee
XMCL Y NC FL VSS sg13_lv_nmos w=24u l=2u ng=2
XMCR V1 NC FR VSS sg13_lv_nmos w=24u l=2u ng=2
* TOP MIRROR WITH THE MULTIPLIER
* 12 uA for Gmb near 0.22 mS; l = 0.35u, since a shorter M8 costs DC gain at ff_hot
XM7 D7 X VDD VDD sg13_lv_pmos w=20u l=0.35u ng=4
XM8 D8 Y VDD VDD sg13_lv_pmos w=20u l=0.35u ng=4
* 8 NB units at each drain take 4.7 uA past the cascodes, for output resistance at V1
XMBL D7 NB VSS VSS sg13_lv_nmos w=4u l=3u ng=8
XMBR D8 NB VSS VSS sg13_lv_nmos w=4u l=3u ng=8
* 16 times the PC replica in fa_bias: M7 and M8 keep equal Vsd whatever PC is
XM7C Y PC D7 VDD sg13_lv_pmos w=24u l=0.5u ng=4
XM8C V1 PC D8 VDD sg13_lv_pmos w=24u l=0.5u ng=4
* ECMC
* Rb about 61 kohm: Gmb*Rb near 13.5, Cm = (Gmb*Rb - 1)*Cb near 38 pF
XRB Y X VSS rppd w=0.5u l=23.5u b=4
* Cb 3 pF in four plates: a large Cb with Rb near 61 kohm damps the multiplier's pole pair
XCB1 X OUT cap_cmim w=22.4u l=22.4u
XCB2 X OUT cap_cmim w=22.4u l=22.4u
XCB3 X OUT cap_cmim w=22.4u l=22.4u
XCB4 X OUT cap_cmim w=22.4u l=22.4u
* Cp1 2.3 pF sets the local loop's crossing, about 6 MHz at 0.15 nF and 0.5 MHz at 1.5 nF
XCP1A VDD V1 cap_cmim w=28.5u l=27u
XCP1B VDD V1 cap_cmim w=28.5u l=27u
.ends fa_gm1
