step deck, step time in the source's PWL: the input steps at 30 us, saved from 25 us to 50 us
.param vdd=1.2 cload=1.5n vstart=0.475 vend=0.175
VDD vdd 0 PWL(0 0 2u {vdd})
VIN insrc 0 PWL(0 {vstart} 30u {vstart} 30.01u {vend})
RIN insrc out 1k
CL out 0 {cload}
.control
save v(insrc) v(out)
tran 5n 50u 25u 5n
meas tran out_end find v(out) at=50u
wrdata step.dat v(insrc) v(out)
.endc
.end
