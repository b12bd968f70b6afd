* energy bench of ossamux
* ----------------------------------------------------------------------------
* energy.sp    Supply energy of one select change
* ----------------------------------------------------------------------------

xdut in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ out vdd vss ossamux

* supplies
vsupply  vdd  0  {vdd}
vground  vss  0  0

* inputs at mid-rail
vin0  in0  0  0.9
vin1  in1  0  0.9
vin2  in2  0  0.9
vin3  in3  0  0.9
vin4  in4  0  0.9
vin5  in5  0  0.9
vin6  in6  0  0.9
vin7  in7  0  0.9

* The old select falls at 2 ns and the new one rises at 3 ns, each with a
* 200 ps edge. Each select is the sum of both edges, each passed to it by a
* gain of 0 or 1.
vfall  fall  0  pwl(0 {vdd} 2n {vdd} 2.2n 0)
vrise  rise  0  pwl(0 0 3n 0 3.2n {vdd} 24n {vdd} )
efall0  sel0  rise0  fall  0  0
erise0  rise0  0     rise  0  0
efall1  sel1  rise1  fall  0  0
erise1  rise1  0     rise  0  0
efall2  sel2  rise2  fall  0  0
erise2  rise2  0     rise  0  0
efall3  sel3  rise3  fall  0  0
erise3  rise3  0     rise  0  0
efall4  sel4  rise4  fall  0  0
erise4  rise4  0     rise  0  0
efall5  sel5  rise5  fall  0  0
erise5  rise5  0     rise  0  0
efall6  sel6  rise6  fall  0  0
erise6  rise6  0     rise  0  0
efall7  sel7  rise7  fall  0  0
erise7  rise7  0     rise  0  0

.control
set num_threads=1
let half = @vsupply[dc] / 2

* the waveforms of every change, for the cross-check
set wr_vecnames
set wr_singlescale
unset appendwrite

* placeholders, replaced by the first value measured
let energy_pj   = -1
let energy_from = -1
let energy_to   = -1

* each change from channel k to k + 1, and from 7 to 0
set next = ( 1 2 3 4 5 6 7 0 )
let index = 0
foreach old 0 1 2 3 4 5 6 7
  let index = index + 1
  set new = $next[$&index]
  alter efall$old gain = 1
  alter erise$new gain = 1
  tran 10p 24n 0 20p

  * from 1 ns before the old select falls to 20 ns after the new one rises
  meas tran falling when v(sel$old)=$&half fall=1
  meas tran rising when v(sel$new)=$&half rise=1
  let start = falling - 1e-9
  let stop  = rising + 20e-9
  let power = -v(vdd) * i(vsupply)
  meas tran drawn integ power from=$&start to=$&stop
  let drawn_pj = drawn * 1e12
  if energy_from < 0 or drawn_pj > energy_pj
    let energy_pj   = drawn_pj
    let energy_from = $old
    let energy_to   = $new
  end

  let old_channel = 0 * time + $old
  let new_channel = 0 * time + $new
  wrdata energy.txt v(vdd) i(vsupply) v(sel$old) v(sel$new) old_channel new_channel
  set appendwrite

  alter efall$old gain = 0
  alter erise$new gain = 0
  destroy all
end

print energy_pj
print energy_from
print energy_to
.endc
.end
