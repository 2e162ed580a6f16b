step deck, step time in a .param: the input steps at 7 us, saved from 4 us to 27 us
.param vdd=1.2 cload=1.5n tstep=7u vstart=0.175 vend=0.475
VDD vdd 0 PWL(0 0 2u {vdd})
VIN insrc 0 PWL(0 {vstart} {tstep} {vstart} {tstep+10n} {vend})
RIN insrc out 1k
CL out 0 {cload}
.control
save v(insrc) v(out)
tran 5n 27u 4u 5n
wrdata step.dat v(insrc) v(out)
.endc
.end
