* leakage paths of ossamux
* ----------------------------------------------------------------------------
* leakage_paths.sp    Pin current of channel 0 by path, schematic only
* ----------------------------------------------------------------------------

* The pin current of the leakage bench beside the currents of the pad
* diodes and of the series resistor strips, read from the schematic's own
* device names. The pin under test is the reference node, as in the bench.
xdut in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ out vdd vss ossamux

* supplies, vss below the pin by its level
vsupply  vdd  vss  {vdd}
vground  vss  0    0

* pin 0 on the reference node, the others at mid-rail
vin0  in0  0  0
vin1  in1  vss  0.9
vin2  in2  vss  0.9
vin3  in3  vss  0.9
vin4  in4  vss  0.9
vin5  in5  vss  0.9
vin6  in6  vss  0.9
vin7  in7  vss  0.9

* every channel off, out on the rail opposite the pin
vsel0  sel0  vss  0
vsel1  sel1  vss  0
vsel2  sel2  vss  0
vsel3  sel3  vss  0
vsel4  sel4  vss  0
vsel5  sel5  vss  0
vsel6  sel6  vss  0
vsel7  sel7  vss  0
vout   out   vss  {vdd}

.control
set num_threads=1
let top = @vsupply[dc]

* into the pin, and out of it through each path, at 0 V and at the supply
op
let pin_low_na = -i(vin0) * 1e9
let up_low_na = @d.xdut.xpad0.xd_up.dsky130_fd_pr__diode_pd2nw_05v5[id] * 1e9
let down_low_na = -@d.xdut.xpad0.xd_down.dsky130_fd_pr__diode_pw2nd_05v5[id] * 1e9
let core_low_na = (@r.xdut.xpad0.xres0.rhead[i] + @r.xdut.xpad0.xres1.rhead[i] + @r.xdut.xpad0.xres2.rhead[i] + @r.xdut.xpad0.xres3.rhead[i]) * 1e9
let sum_low_na = up_low_na + down_low_na + core_low_na
print pin_low_na
print up_low_na
print down_low_na
print core_low_na
print sum_low_na

let below = -top
alter vground dc = $&below
alter vout dc = 0
op
let pin_high_na = -i(vin0) * 1e9
let up_high_na = @d.xdut.xpad0.xd_up.dsky130_fd_pr__diode_pd2nw_05v5[id] * 1e9
let down_high_na = -@d.xdut.xpad0.xd_down.dsky130_fd_pr__diode_pw2nd_05v5[id] * 1e9
let core_high_na = (@r.xdut.xpad0.xres0.rhead[i] + @r.xdut.xpad0.xres1.rhead[i] + @r.xdut.xpad0.xres2.rhead[i] + @r.xdut.xpad0.xres3.rhead[i]) * 1e9
let sum_high_na = up_high_na + down_high_na + core_high_na

print pin_high_na
print up_high_na
print down_high_na
print core_high_na
print sum_high_na
.endc
.end
