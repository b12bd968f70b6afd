* setseed under another name
vsupply  vdd  0  {vdd}
rload    vdd  0  1k
.control
alias seed setseed
seed 7
op
.endc
.end
