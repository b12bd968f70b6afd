* seed fixed in the control block
vsupply  vdd  0  {vdd}
rload    vdd  0  1k
.control
set rndseed=7
op
.endc
.end
