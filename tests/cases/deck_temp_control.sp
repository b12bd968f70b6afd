* temperature set in the control block
vsupply  vdd  0  {vdd}
rload    vdd  0  1k
.control
option temp=50
op
.endc
.end
