.subckt fa_gm2 VDD VSS V1 V2 R NB PB
* CLASS-AB TRANSCONDUCTOR
* MQ takes 1/13 of the tail at V1 = R and all of it when V1 rises, so ML's peak sink is 13 times its share
XMQ A V1 SQ VSS sg13_lv_nmos w=3u l=0.5u ng=3
XMQR VDD R SQ VSS sg13_lv_nmos w=36u l=0.5u ng=36
* 27 NB units, 13.5 uA
XMTQ SQ NB VSS VSS sg13_lv_nmos w=13.5u l=3u ng=27
* MIRROR TO V2
* 1:2 into the diode of ML's mirror
XMA A A VDD VDD sg13_lv_pmos w=3u l=0.5u ng=3
XMB V2 A VDD VDD sg13_lv_pmos w=6u l=0.5u ng=6
* 0.6 PB unit: ML's floor of about 1.2 uA while OUT sources
XMPF V2 PB VDD VDD sg13_lv_pmos w=6u l=2u ng=1
* ML is 4 of these: V2's pole is gm(M12) over V2's capacitance, M12 at a quarter of ML's current
XM12 V2 V2 VSS VSS sg13_lv_nmos w=12u l=2u ng=3
* CV2, 0.66 pF, lowers V2's pole: above it ML's share of GmT falls, so the local loop keeps about
* 2 dB more gain margin at 0.1 nF, where OUT limit-cycled at ss_cold with 1.32 V on the drawn core
XCV2A V2 VSS cap_cmim w=11.9u l=18.6u
XCV2B V2 VSS cap_cmim w=11.9u l=18.6u
.ends fa_gm2
