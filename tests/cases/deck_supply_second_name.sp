* supply set after another parameter
vsupply  vdd  0  {vdd}
rload    vdd  0  1k
.param unit=1 vdd=1.2
.control
op
.endc
.end
