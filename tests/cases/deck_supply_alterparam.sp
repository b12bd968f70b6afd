* supply changed in the control block
vsupply  vdd  0  {vdd}
rload    vdd  0  1k
.control
op
alterparam vdd = 1.2
op
.endc
.end
