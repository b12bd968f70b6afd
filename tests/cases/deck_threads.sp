* thread count raised in the control block
vsupply  vdd  0  {vdd}
rload    vdd  0  1k
.control
set num_threads=4
op
.endc
.end
