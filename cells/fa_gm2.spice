.subckt fa_gm2 VDD VSS V1 V2 R NB PB
* CLASS-AB TRANSCONDUCTOR
* MQ takes 1/13 of the tail at V1 = R and all of it when V1 rises, so ML's peak sink is 13 times its share
XMQ A V1 SQ VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMQR VDD R SQ VSS sg13_lv_nmos w=12u l=0.5u ng=12
* 9 NB units, 4.5 uA
XMTQ SQ NB VSS VSS sg13_lv_nmos w=4.5u l=3u ng=9
* MIRROR TO V2
* 1:2 into the diode of ML's mirror
XMA A A VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XMB V2 A VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2
* 0.2 PB unit: ML's floor of about 1.3 uA while OUT sources
XMPF V2 PB VDD VDD sg13_lv_pmos w=2u l=2u ng=1
* ML is 12 of these
XM12 V2 V2 VSS VSS sg13_lv_nmos w=4u l=2u ng=1
.ends fa_gm2
