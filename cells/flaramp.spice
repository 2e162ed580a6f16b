* flaramp top: INN and OUTC are joined to OUT at the IP's boundary
.subckt flaramp VDD VSS INP INN OUT OUTC
XBIAS VDD VSS NB NC PB PC fa_bias
XGM1 VDD VSS INP INN V1 OUTC NB NC PB PC fa_gm1
XGM2 VDD VSS V1 V2 NB PB fa_gm2
XOUT VDD VSS V1 V2 OUT fa_out
.ends flaramp
