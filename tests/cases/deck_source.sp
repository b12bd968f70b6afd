* control commands read from another file
vsupply  vdd  0  {vdd}
rload    vdd  0  1k
.control
source steps.sp
op
.endc
.end
