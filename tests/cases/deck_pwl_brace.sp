* pwl source whose last value is a parameter in braces
vramp  ramp  0  pwl(0 0 1n {vdd})
rload  ramp  0  1k
.control
tran 10p 2n
meas tran ramp_mid find v(ramp) at=0.5n
meas tran ramp_top find v(ramp) at=1.5n
.endc
.end
