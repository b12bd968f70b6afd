* temperature set on a continuation of an options line
vsupply  vdd  0  {vdd}
rload    vdd  0  1k
.options reltol=1e-4
+ temp=50
.end
