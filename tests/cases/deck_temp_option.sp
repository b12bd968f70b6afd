* temperature set by an option
vsupply  vdd  0  {vdd}
rload    vdd  0  1k
.options temp=50
.end
