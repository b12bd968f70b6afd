* pedestal range bench of ossamux
* ----------------------------------------------------------------------------
* pedestal_range.sp    Pedestal of channel 0 over the input range
* ----------------------------------------------------------------------------

xdut in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ out vdd vss ossamux

* supplies
vsupply  vdd  0  {vdd}
vground  vss  0  0

* channel 0 at the level under test, the others at mid-rail
vin0  in0  0  0.9
vin1  in1  0  0.9
vin2  in2  0  0.9
vin3  in3  0  0.9
vin4  in4  0  0.9
vin5  in5  0  0.9
vin6  in6  0  0.9
vin7  in7  0  0.9

* channel 0 is deselected at 2 ns
vsel0  sel0  0  pwl(0 {vdd} 2n {vdd} 2.2n 0)
vsel1  sel1  0  0
vsel2  sel2  0  0
vsel3  sel3  0  0
vsel4  sel4  0  0
vsel5  sel5  0  0
vsel6  sel6  0  0
vsel7  sel7  0  0

* tolerances of the pedestal bench
.options reltol=1e-5 trtol=1 abstol=1e-14 vntol=1e-8

.control
set num_threads=1
let half = @vsupply[dc] / 2

let range_worst_mv      = -1
let range_worst_level_v = -1
foreach level 0.1 0.3 0.5 0.7 0.9 1.1 1.3 1.5 1.7
  alter vin0 dc = $level
  tran 1p 25n 0 10p
  meas tran gate when v(xdut.xmux.xch0.en)=$&half fall=1
  let settled = gate + 20e-9
  meas tran before find v(out) at=2e-9
  meas tran after find v(out) at=$&settled
  let range_level_v     = $level
  let range_pedestal_mv = (after - before) * 1000
  print range_level_v
  print range_pedestal_mv
  if range_worst_level_v < 0 or abs(range_pedestal_mv) > range_worst_mv
    let range_worst_mv      = abs(range_pedestal_mv)
    let range_worst_level_v = $level
  end
  destroy all
end

print range_worst_mv
print range_worst_level_v
.endc
.end
