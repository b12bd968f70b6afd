* mismatch bench of mux8
* ----------------------------------------------------------------------------
* mismatch.sp    Ron difference of channels 0 and 7 at mid-rail
* ----------------------------------------------------------------------------

xdut in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ out vdd vss mux8

* supplies
vsupply  vdd  0  {vdd}
vground  vss  0  0

* inputs at mid-rail, out 1 mV below them
vin0    in0  0  0.9
vin1    in1  0  0.9
vin2    in2  0  0.9
vin3    in3  0  0.9
vin4    in4  0  0.9
vin5    in5  0  0.9
vin6    in6  0  0.9
vin7    in7  0  0.9
vforce  out  0  0.899

* channels 0 and 7 raised to vdd in turn by a gain of 1
esel0  sel0  0  vdd  0  0
vsel1  sel1  0  0
vsel2  sel2  0  0
vsel3  sel3  0  0
vsel4  sel4  0  0
vsel5  sel5  0  0
vsel6  sel6  0  0
esel7  sel7  0  vdd  0  0

.control
set num_threads=1
* placeholders, replaced by the values measured
let ron0_ohm = -1
let ron7_ohm = -1

alter esel0 gain = 1
op
let ron0_ohm = 1e-3 / i(vforce)
alter esel0 gain = 0

alter esel7 gain = 1
op
let ron7_ohm = 1e-3 / i(vforce)
alter esel7 gain = 0

if ron0_ohm <= 0 or ron7_ohm <= 0
  echo Error: channel 0 or 7 passes no current to out
end
let ron_delta_pct = 100 * (ron0_ohm - ron7_ohm) / ((ron0_ohm + ron7_ohm) / 2)
print ron0_ohm
print ron7_ohm
print ron_delta_pct
.endc
.end
