* sample marker echoed by the bench
vsupply  vdd  0  {vdd}
rload    vdd  0  1k
.control
op
echo @sample 3
.endc
.end
