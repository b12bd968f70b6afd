* supply set on a continuation line
.param unit=1
* widths
+ width=2

+ vdd=1.2
vsupply  vdd  0  {vdd}
rload    vdd  0  1k
.end
