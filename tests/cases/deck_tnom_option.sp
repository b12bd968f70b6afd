* nominal temperature set by an option
vsupply  vdd  0  {vdd}
rload    vdd  0  1k
.options tnom=30
.end
