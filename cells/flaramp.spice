.subckt flaramp VDD VSS INP INN OUT OUTC EN
XBIAS VDD VSS EN ENB NB NC PB PC fa_bias
XGM1 VDD VSS INP INN V1 OUTC NB NC PB PC fa_gm1
XGM2 VDD VSS V1 V2 R NB PB fa_gm2
XOUT VDD VSS V1 V2 OUT R NB EN ENB fa_out
.ends flaramp
