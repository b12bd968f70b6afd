* pedestal bench of ossamux
* ----------------------------------------------------------------------------
* pedestal.sp    Step on out when the selected channel opens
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

* select edge, passed to the channel under test by a gain of 1
vedge  edge  0  pwl(0 {vdd} 2n {vdd} 2.2n 0)
esel0  sel0  0  edge  0  0
esel1  sel1  0  edge  0  0
esel2  sel2  0  edge  0  0
esel3  sel3  0  edge  0  0
esel4  sel4  0  edge  0  0
esel5  sel5  0  edge  0  0
esel6  sel6  0  edge  0  0
esel7  sel7  0  edge  0  0

* The step is a fraction of a mV on 0.9 V. With reltol=1e-5 and trtol=1 it
* moves by about 1 uV when the maximum step is halved, where the default
* tolerances moved it by 0.03 mV.
.options reltol=1e-5 trtol=1 abstol=1e-14 vntol=1e-8

.control
set num_threads=1

* the waveforms, for the cross-check
set wr_vecnames
set wr_singlescale
unset appendwrite

let half = @vsupply[dc] / 2

* placeholders, replaced by the first value measured
let pedestal_mv        = -1
let pedestal_channel   = -1
let pedestal_signed_mv = 0

foreach channel 0 1 2 3 4 5 6 7
  alter esel$channel gain = 1
  tran 1p 25n 0 10p

  * out before the select edge and 20 ns after the main gate edge
  meas tran gate when v(xdut.xmux.xch{$channel}.en)=$&half fall=1
  let settled = gate + 20e-9
  meas tran before find v(out) at=2e-9
  meas tran after find v(out) at=$&settled
  let jump = (after - before) * 1000
  if pedestal_channel < 0 or abs(jump) > pedestal_mv
    let pedestal_mv        = abs(jump)
    let pedestal_channel   = $channel
    let pedestal_signed_mv = jump
  end

  let step_channel = 0 * time + $channel
  wrdata pedestal.txt v(out) v(xdut.xmux.xch{$channel}.en) v(edge) v(vdd) step_channel
  set appendwrite

  alter esel$channel gain = 0
  destroy all
end

print pedestal_mv
print pedestal_channel
print pedestal_signed_mv
.endc
.end
