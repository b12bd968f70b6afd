* ----------------------------------------------------------------------------
* bench_energy_three.spice    ossamux stand-in, channel 3 loads vdd most
* ----------------------------------------------------------------------------

* Each channel charges its gate capacitance from vdd while its select is
* high and discharges it into vss while it is low, each through 1 mS, so a
* select change draws C vdd^2 from vdd for the new channel's gate alone.
* The switches turn over within 10 mV of mid-rail, so that no current
* crosses from vdd to vss while the select moves.
.subckt gate_channel sel vdd vss cgate=0.1p
bup    vdd  gate  i = (v(vdd) - v(gate)) * 1e-3 * (1 + tanh((v(sel, vss) - 0.9) / 0.01)) / 2
bdown  gate vss   i = v(gate, vss) * 1e-3 * (1 - tanh((v(sel, vss) - 0.9) / 0.01)) / 2
cgate  gate vss   {cgate}
.ends gate_channel

.subckt ossamux in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 out vdd vss
xch0 sel0 vdd vss gate_channel
xch1 sel1 vdd vss gate_channel
xch2 sel2 vdd vss gate_channel
xch3 sel3 vdd vss gate_channel cgate=0.5p
xch4 sel4 vdd vss gate_channel
xch5 sel5 vdd vss gate_channel
xch6 sel6 vdd vss gate_channel cgate=0.4p
xch7 sel7 vdd vss gate_channel
rout out vss 1g
.ends ossamux
