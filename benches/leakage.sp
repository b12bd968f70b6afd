* leakage bench of ossamux
* ----------------------------------------------------------------------------
* leakage.sp    Greatest current into an input pin with every channel off
* ----------------------------------------------------------------------------

xdut in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ out vdd vss ossamux

* The pin under test is the reference node, and vss is moved below it by
* the pin's level. The kit's pad diodes carry a series resistance of about
* 1e-11 Ohm, so the current of a source on a pad node at 0.9 or 1.8 V is
* lost to rounding by some uA, while at 0 V it reads to the pA. Every
* voltage between the block's nets is as the row defines it.
vsupply  vdd  vss  {vdd}
vground  vss  0    0

* Each pin is an ammeter over a level source over a copy of vss. The pin
* under test has its level and its gain set to 0, which puts it on the
* reference node exactly; the others sit 0.9 V above vss.
vin0  in0  lift0  0
vlev0  lift0  base0  0.9
ebase0  base0  0  vss  0  1
vin1  in1  lift1  0
vlev1  lift1  base1  0.9
ebase1  base1  0  vss  0  1
vin2  in2  lift2  0
vlev2  lift2  base2  0.9
ebase2  base2  0  vss  0  1
vin3  in3  lift3  0
vlev3  lift3  base3  0.9
ebase3  base3  0  vss  0  1
vin4  in4  lift4  0
vlev4  lift4  base4  0.9
ebase4  base4  0  vss  0  1
vin5  in5  lift5  0
vlev5  lift5  base5  0.9
ebase5  base5  0  vss  0  1
vin6  in6  lift6  0
vlev6  lift6  base6  0.9
ebase6  base6  0  vss  0  1
vin7  in7  lift7  0
vlev7  lift7  base7  0.9
ebase7  base7  0  vss  0  1

* every channel off
vsel0  sel0  vss  0
vsel1  sel1  vss  0
vsel2  sel2  vss  0
vsel3  sel3  vss  0
vsel4  sel4  vss  0
vsel5  sel5  vss  0
vsel6  sel6  vss  0
vsel7  sel7  vss  0

* out on the rail opposite the pin: vdd for 0 V, vss for 1.8 V
vout  out  vss  {vdd}

.control
set num_threads=1
let top = @vsupply[dc]

* the operating points, for the cross-check
set wr_vecnames
set wr_singlescale
unset appendwrite

* placeholders, replaced by the first value measured
let leakage_na        = -1
let leakage_channel   = -1
let leakage_level_v   = -1
let leakage_signed_na = 0

foreach channel 0 1 2 3 4 5 6 7
  alter vlev$channel dc = 0
  alter ebase$channel gain = 0

  foreach level 0 1
    * the pin at 0 V or at the supply, out on the other rail
    let volts = $level * top
    let below = -volts
    let across = top - volts
    alter vground dc = $&below
    alter vout dc = $&across
    op

    * current into the pin
    let current_na = -i(vin$channel) * 1e9
    if leakage_channel < 0 or abs(current_na) > leakage_na
      let leakage_na        = abs(current_na)
      let leakage_channel   = $channel
      let leakage_level_v   = volts
      let leakage_signed_na = current_na
    end

    let pin_level = volts
    let pin_channel = $channel
    let out_level = v(out) - v(vss)
    let pin_current = -i(vin$channel)
    setscale pin_level
    wrdata leakage.txt pin_channel out_level pin_current
    set appendwrite
    destroy all
  end

  alter vlev$channel dc = 0.9
  alter ebase$channel gain = 1
end

print leakage_na
print leakage_channel
print leakage_level_v
print leakage_signed_na
.endc
.end
