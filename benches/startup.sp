flaramp startup: from VDD at 90% to the output within 1% of a 0.3 V input
.param vdd=1.2 tr_vdd=1u cload=1.5n rline=0
VDD vdd 0 PWL(0 0 {tr_vdd} {vdd})
VSS vss 0 0
VIN insrc 0 0.3
RIN insrc inp 1k
XDUT vdd vss inp out out out vdd flaramp
.include ../cells/flaramp.spice
.if (rline > 0)
RLINE out line {rline}
.else
VLINE out line 0
.endif
CL line 0 {cload}
.csparam tstop_cs={tr_vdd+80u}
* Steps of a 200th of the ramp and at most 100 ns. With the 1 ms ramp the output is ready before
* VDD reaches 90%, and 20 ns steps gave the same figure in five times the time.
.csparam tmax_cs={min(tr_vdd/200, 100n)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vdd) v(out)
tran $&tmax_cs $&tstop_cs 0 $&tmax_cs
wrdata startup.dat v(vdd) v(out)
.endc
.end
