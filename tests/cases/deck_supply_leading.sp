* continuation line with no card of the bench above it
+ vdd=1.2
vsupply  vdd  0  {vdd}
rload    vdd  0  1k
.end
