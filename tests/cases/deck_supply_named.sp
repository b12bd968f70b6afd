* lines that name the supply without setting it
.param vddx=1
.param vdd_half={vdd/2}
.param unit_a=1 $ vdd=1.2
.param unit_b=1 ; vdd=1.2
.param unit_c=1 // vdd=1.2
.param unit_d=1
+ $ vdd=1.2
* .param vdd=1.2
.option reltol=1e-4
vvdd   vdd   0  {vdd}
vhalf  half  0  {vdd_half}
rvdd   vdd   0  1k
rhalf  half  0  1k
.control
let vdd_level = 1.8
tran 10p 1n
meas tran supply_v find v(vdd) at=0.5n
meas tran half_v find v(half) at=0.5n
.endc
.end
