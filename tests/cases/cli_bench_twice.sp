* passives printed twice, a bench that prints r_ohm at two operating points
vres   r_a    0  {vdd}
vcap   c_top  0  0
vss    vss    0  0
xprobe r_a 0 c_top vss passive_probe

.control
op
let r_ohm = -v(r_a) / i(vres)
print r_ohm
alter vres dc = 0.9
op
let r_ohm = -v(r_a) / i(vres)
print r_ohm
.endc
.end
