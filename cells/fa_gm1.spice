.subckt fa_gm1 VDD VSS INP INN V1 OUT NB NC PB PC
* TAIL AND INPUT PAIR
* 24 PB units, 12 uA: Gm1 about 0.15 mS sets GBW with Cm
XMT CS PB VDD VDD sg13_lv_pmos w=240u l=2u ng=48
* deep weak inversion at 6 uA a side for Gm1, own well on CS; 216 um2 a device against flicker
* and offset, INP about 0.3 pF
XMI1 FL INN CS CS sg13_lv_pmos w=144u l=1.5u ng=16
XMI2 FR INP CS CS sg13_lv_pmos w=144u l=1.5u ng=16
* SINKS AND NMOS CASCODES
* 28 NB units, 14 uA: the cascode's 8 uA plus half the tail; 42 um2 at gm/I near 12
XMSL FL NB VSS VSS sg13_lv_nmos w=14u l=3u ng=28
XMSR FR NB VSS VSS sg13_lv_nmos w=14u l=3u ng=28
* density of the NC replica in fa_bias, so FL and FR sit just above the sinks' knee
XMCL Y NC FL VSS sg13_lv_nmos w=24u l=2u ng=2
XMCR V1 NC FR VSS sg13_lv_nmos w=24u l=2u ng=2
* TOP MIRROR WITH THE MULTIPLIER
* 12 uA; l = 0.5u lowers the mirror's flicker and Gmb (Rb's noise); at 0.7u the multiplier's
* pole pair reaches the local loop's crossing at 0.15 nF
XM7 D7 X VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4
XM8 D8 Y VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4
* 8 NB units at each drain take 4.7 uA past the cascodes, for output resistance at V1
XMBL D7 NB VSS VSS sg13_lv_nmos w=4u l=3u ng=8
XMBR D8 NB VSS VSS sg13_lv_nmos w=4u l=3u ng=8
* 16 times the PC replica in fa_bias: M7 and M8 keep equal Vsd whatever PC is
XM7C Y PC D7 VDD sg13_lv_pmos w=24u l=0.5u ng=4
XM8C V1 PC D8 VDD sg13_lv_pmos w=24u l=0.5u ng=4
* ECMC
* Rb about 73 kohm keeps Gmb*Rb, so Cm = (Gmb*Rb - 1)*Cb, with the longer M7 and M8
XRB Y X VSS rppd w=0.5u l=28.2u b=4
* Cb 3 pF in four plates: a large Cb with Rb near 73 kohm damps the multiplier's pole pair
XCB1 X OUT cap_cmim w=22.4u l=22.4u
XCB2 X OUT cap_cmim w=22.4u l=22.4u
XCB3 X OUT cap_cmim w=22.4u l=22.4u
XCB4 X OUT cap_cmim w=22.4u l=22.4u
* Cp1 2.4 pF sets the local loop's crossing at 1.5 nF, about 0.5 MHz, and holds the loop at
* 0.1 nF still after a falling step
XCP1A VDD V1C cap_cmim w=28.5u l=27.9u
XCP1B VDD V1C cap_cmim w=28.5u l=27.9u
* about 5 kohm in series: its zero near 15 MHz adds phase at the crossing at 0.15 nF (about
* 6 MHz) and leaves the one at 1.5 nF alone
XRCP V1C V1 VSS rppd w=1u l=19.2u
.ends fa_gm1
