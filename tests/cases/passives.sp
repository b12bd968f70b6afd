* passives, resistance and capacitance of passive_probe
vres   r_a    0  {vdd}
vcap   c_top  0  0  ac 1
vss    vss    0  0
xprobe r_a 0 c_top vss passive_probe

.control
op
let r_ohm = -v(r_a) / i(vres)
print r_ohm
ac lin 1 1meg 1meg
let c_ff = 1e15 * imag(-i(vcap)) / (2 * pi * 1e6)
print c_ff
.endc
.end
