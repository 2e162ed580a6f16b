.subckt fa_out VDD VSS V1 V2 OUT R NB EN ENB
* OUTPUT PAIR
* 12 times MPR: 9.4 uA quiescent at 0.8 uA/sq, so V1 sits low enough for M8 and M8C
XMP OUT V1 VDD VDD sg13_lv_pmos w=12u l=1u ng=12
* 4 times M12; l = 2u for output resistance at 0.15 V
XML OUT V2 VSS VSS sg13_lv_nmos w=48u l=2u ng=12
* CLASS-AB REFERENCE
* R is V1 at balance: MP carries 12 times MPR's current there
XMPR R R VDD VDD sg13_lv_pmos w=1u l=1u ng=1
* 1.5 NB units
XMNR R NB VSS VSS sg13_lv_nmos w=0.75u l=3u ng=1
* POWER-DOWN
* V1 to VDD and V2 to VSS turn MP and ML off
XMENV1 V1 EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMENV2 V2 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* OUT to VSS, about 0.5 kohm at 1.08 V: 1.5 nF within 10 mV of VSS in a few us
XMENOUT OUT ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends fa_out
