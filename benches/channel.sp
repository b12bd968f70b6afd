* channel bench of one mux channel
* ----------------------------------------------------------------------------
* channel.sp    Capacitance and Ron of one channel, off and selected
* ----------------------------------------------------------------------------

xdut in out sel vdd vss channel_dut

* supplies
vsupply  vdd  0  {vdd}
vground  vss  0  0

* select, raised to vdd by a gain of 1
esel  sel  0  vdd  0  0

vin  in  0  dc 0.9  ac 0

* With track at 1 the B source holds out 1 mV below in for Ron. With track
* at 0 it stands at 0 V with no small-signal gain from in, so vout alone
* sets the level of out and its AC drive.
vtrack  track  0  0
bforce  force  0  v = v(track) * (v(in) - 1e-3)
vout    out    force  dc 0.9  ac 0

.control
set num_threads=1

* placeholders, replaced by the first value measured
let ron_max_ohm     = -1
let ron_max_level_v = -1
let ron_mid_ohm     = -1

* ----------------------------------------------------------------------------
* Ron of the selected channel
* ----------------------------------------------------------------------------

alter esel gain = 1
alter vtrack dc = 1
alter vout dc = 0
dc vin 0 1.8 0.01
let ron = 1e-3 / i(vout)
let level = v(in)
if vecmin(ron) <= 0
  echo Error: the channel passes no current to out
end
let index = 0
while index < length(ron)
  let ron_level_v = level[index]
  let ron_ohm = ron[index]
  print ron_level_v
  print ron_ohm
  if index = 0 or ron[index] > ron_max_ohm
    let ron_max_ohm = ron[index]
    let ron_max_level_v = level[index]
  end
  let index = index + 1
end
destroy all

alter vin dc = 0.9
op
let ron_mid_ohm = 1e-3 / i(vout)
destroy all
alter vtrack dc = 0

* ----------------------------------------------------------------------------
* Capacitances by level
* ----------------------------------------------------------------------------

* Levels in 200 mV steps and in 10 mV steps from 0.8 to 1.4 V. Each level
* takes the off channel on out, then the selected channel's in side and out
* side, at 1, 10 and 100 MHz.
let millivolts = 200
while millivolts <= 1600
  let volts = millivolts / 1000
  let cap_level_v = volts
  print cap_level_v

  * off channel, in at 0.9 V, drive on out
  alter esel gain = 0
  alter vin dc = 0.9
  alter vout dc = $&volts
  alter vin ac = 0
  alter vout ac = 1
  ac dec 1 1meg 100meg
  let c = imag(-i(vout)) / (2 * pi * real(frequency)) * 1e15
  let off_ff_1m = c[0]
  let off_ff_10m = c[1]
  let off_ff_100m = c[2]
  print off_ff_1m
  print off_ff_10m
  print off_ff_100m
  destroy all

  * Selected channel, out held 1 mV below in and then 1 mV above it. With
  * no drop at all each main device takes its drain on one side or the
  * other by the sign of rounding noise, and the model splits the channel
  * charge unevenly between the two sides, so the read jumps by up to a
  * quarter from one level to the next.
  alter esel gain = 1
  alter vin dc = $&volts
  foreach sign -1 1
    if $sign < 0
      set side = low
    else
      set side = high
    end
    let held = volts + $sign * 1e-3
    alter vout dc = $&held

    * drive on in, out at AC ground
    alter vin ac = 1
    alter vout ac = 0
    ac dec 1 1meg 100meg
    let c = imag(-i(vin)) / (2 * pi * real(frequency)) * 1e15
    let in_{$side}_ff_1m = c[0]
    let in_{$side}_ff_10m = c[1]
    let in_{$side}_ff_100m = c[2]
    print in_{$side}_ff_1m
    print in_{$side}_ff_10m
    print in_{$side}_ff_100m
    destroy all

    * drive on out, in at AC ground
    alter vin ac = 0
    alter vout ac = 1
    ac dec 1 1meg 100meg
    let c = imag(-i(vout)) / (2 * pi * real(frequency)) * 1e15
    let out_{$side}_ff_1m = c[0]
    let out_{$side}_ff_10m = c[1]
    let out_{$side}_ff_100m = c[2]
    print out_{$side}_ff_1m
    print out_{$side}_ff_10m
    print out_{$side}_ff_100m
    destroy all
  end

  if millivolts >= 800 and millivolts < 1400
    let millivolts = millivolts + 10
  else
    let millivolts = millivolts + 200
  end
end

print ron_max_ohm
print ron_max_level_v
print ron_mid_ohm
.endc
.end
