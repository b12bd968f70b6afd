* supply changed by a '*#' line, which ngspice runs as a command
vsupply  vdd  0  {vdd}
rload    vdd  0  1k
*# alterparam vdd=1.2
.end
