* compatibility mode changed in the control block
vsupply  vdd  0  {vdd}
rload    vdd  0  1k
.control
set ngbehavior=ps
op
.endc
.end
