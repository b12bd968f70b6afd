* supply set on a line that continues the card before the control block
rload    vdd  0  1k
vsupply  vdd  0  {vdd}
.param unit=1
.control
op
.endc
+ vdd=1.2
.end
