* temperature set as a variable in the control block
vsupply  vdd  0  {vdd}
rload    vdd  0  1k
.control
op
set temp = 50
op
.endc
.end
