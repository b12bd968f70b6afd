* device scale set by an option
vsupply  vdd  0  {vdd}
rload    vdd  0  1k
.option scale=1
.end
