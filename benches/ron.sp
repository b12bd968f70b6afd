* ron bench of mux8
* ----------------------------------------------------------------------------
* ron.sp    On-resistance of every mux8 channel over the input
* ----------------------------------------------------------------------------

xdut in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ out vdd vss mux8

* supplies
vsupply  vdd  0  {vdd}
vground  vss  0  0

* inputs, each swept in turn
vin0  in0  0  0.9
vin1  in1  0  0.9
vin2  in2  0  0.9
vin3  in3  0  0.9
vin4  in4  0  0.9
vin5  in5  0  0.9
vin6  in6  0  0.9
vin7  in7  0  0.9

* selects, raised to vdd by a gain of 1
esel0  sel0  0  vdd  0  0
esel1  sel1  0  vdd  0  0
esel2  sel2  0  vdd  0  0
esel3  sel3  0  vdd  0  0
esel4  sel4  0  vdd  0  0
esel5  sel5  0  vdd  0  0
esel6  sel6  0  vdd  0  0
esel7  sel7  0  vdd  0  0

* Out is held 1 mV below the selected input, and Ron is read from the
* current into out. The input current would also count what the pin
* draws into a forward-biased well junction.
bforce out 0 v = (v(sel0)*v(in0) + v(sel1)*v(in1) + v(sel2)*v(in2) + v(sel3)*v(in3)
+ + v(sel4)*v(in4) + v(sel5)*v(in5) + v(sel6)*v(in6) + v(sel7)*v(in7)) / v(vdd) - 1e-3

.control
set num_threads=1

* the sweeps, for the cross-check
set wr_vecnames
set wr_singlescale
unset appendwrite

* placeholders, replaced by the first value measured
let ron_max_ohm     = -1
let ron_max_channel = -1
let ron_max_level_v = -1
let ron_mid_ohm     = -1
let ron_mid_channel = -1

foreach channel 0 1 2 3 4 5 6 7
  alter esel$channel gain = 1

  * sweep of the selected input
  dc vin$channel 0 1.8 0.01
  let ron = 1e-3 / i(bforce)
  if vecmin(ron) <= 0
    echo Error: channel $channel passes no current to out
  end
  let level = v(in$channel)
  let sweep_channel = 0 * level + $channel
  wrdata ron.txt i(bforce) sweep_channel
  set appendwrite
  let index = 0
  while index < length(ron)
    if ron_max_channel < 0 or ron[index] > ron_max_ohm
      let ron_max_ohm     = ron[index]
      let ron_max_channel = $channel
      let ron_max_level_v = level[index]
    end
    let index = index + 1
  end

  * mid-rail point
  alter vin$channel dc = 0.9
  op
  let ron = 1e-3 / i(bforce)
  if ron <= 0
    echo Error: channel $channel passes no current to out at 0.9 V
  end
  if ron_mid_channel < 0 or ron > ron_mid_ohm
    let ron_mid_ohm     = ron
    let ron_mid_channel = $channel
  end

  alter esel$channel gain = 0
  destroy all
end

print ron_max_ohm
print ron_max_channel
print ron_max_level_v
print ron_mid_ohm
print ron_mid_channel
.endc
.end
