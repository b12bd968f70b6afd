* sampled bench of ossamux
* ----------------------------------------------------------------------------
* sampled.sp    Gain of the held sample of a 100 MHz sine
* ----------------------------------------------------------------------------

xdut in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ out vdd vss ossamux

* supplies
vsupply  vdd  0  {vdd}
vground  vss  0  0

* channel 0 carries a level and the sine, the others sit at mid-rail
vlevel  level0  0       dc 0.9  ac 0
vsine   in0     level0  dc 0    sin(0 50m 100meg 0 0 0)
vin1    in1     0       0.9
vin2    in2     0       0.9
vin3    in3     0       0.9
vin4    in4     0       0.9
vin5    in5     0       0.9
vin6    in6     0       0.9
vin7    in7     0       0.9

* channel 0 tracks for 10 ns and then holds
vsel0  sel0  0  pwl(0 {vdd} 10n {vdd} 10.2n 0)
vsel1  sel1  0  0
vsel2  sel2  0  0
vsel3  sel3  0  0
vsel4  sel4  0  0
vsel5  sel5  0  0
vsel6  sel6  0  0
vsel7  sel7  0  0

* The held differences are about 90 mV, and this tolerance moves the gain
* by under 0.1 % against reltol=1e-5 at half the run time.
.options reltol=1e-4

.control
set num_threads=1
let half      = @vsupply[dc] / 2
let amplitude = 50e-3

* least bandwidth of channel 0, with the levels of the bandwidth bench
let sampled_f3db_mhz = -1
let sampled_level_v  = -1
alter vlevel ac = 1
let millivolts = 0
while millivolts <= 1800
  let volts = millivolts / 1000
  alter vlevel dc = $&volts
  ac dec 20 1k 10g
  let gain = vdb(out) - vdb(out)[0]
  meas ac crossing when gain=-3 fall=1
  if sampled_level_v < 0 or crossing / 1e6 < sampled_f3db_mhz
    let sampled_f3db_mhz = crossing / 1e6
    let sampled_level_v  = volts
  end
  destroy all
  if millivolts >= 800 and millivolts < 1400
    let millivolts = millivolts + 10
  else
    let millivolts = millivolts + 20
  end
end
alter vlevel ac = 0
alter vlevel dc = $&sampled_level_v

* The sine is held at four phases a quarter period apart. The differences
* of opposite phases give the held amplitude free of the pedestal.
let held  = vector(4)
let index = 0
foreach phase 0 90 180 270
  alter @vsine[sin] = [ 0 50e-3 100e6 0 0 $phase ]
  tran 1p 32n 0 10p
  meas tran gate when v(xdut.xmux.xch0.en)=$&half fall=1
  let settled = gate + 20e-9
  meas tran sample find v(out) at=$&settled
  let held[index] = sample
  let index = index + 1
  destroy all
end
let sampled_gain = sqrt((held[0] - held[2])^2 + (held[1] - held[3])^2) / (2 * amplitude)

print sampled_gain
print sampled_f3db_mhz
print sampled_level_v
.endc
.end
