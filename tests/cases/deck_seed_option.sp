* seed fixed by an option
vsupply  vdd  0  {vdd}
rload    vdd  0  1k
.options seed=7
.end
