* bandwidth bench of ossamux
* ----------------------------------------------------------------------------
* bandwidth.sp    Least -3 dB frequency from an input pin to out
* ----------------------------------------------------------------------------

xdut in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ out vdd vss ossamux

* supplies
vsupply  vdd  0  {vdd}
vground  vss  0  0

* inputs, the selected one carrying the ac drive
vin0  in0  0  dc 0.9  ac 0
vin1  in1  0  dc 0.9  ac 0
vin2  in2  0  dc 0.9  ac 0
vin3  in3  0  dc 0.9  ac 0
vin4  in4  0  dc 0.9  ac 0
vin5  in5  0  dc 0.9  ac 0
vin6  in6  0  dc 0.9  ac 0
vin7  in7  0  dc 0.9  ac 0

* selects, raised to vdd by a gain of 1
esel0  sel0  0  vdd  0  0
esel1  sel1  0  vdd  0  0
esel2  sel2  0  vdd  0  0
esel3  sel3  0  vdd  0  0
esel4  sel4  0  vdd  0  0
esel5  sel5  0  vdd  0  0
esel6  sel6  0  vdd  0  0
esel7  sel7  0  vdd  0  0

.control
set num_threads=1

* the sweeps, for the cross-check
set wr_vecnames
set wr_singlescale
unset appendwrite

* placeholders, replaced by the first value measured
let f3db_mhz     = -1
let f3db_channel = -1
let f3db_level_v = -1

foreach channel 0 1 2 3 4 5 6 7
  alter esel$channel gain = 1
  alter vin$channel ac = 1

  * levels in 20 mV steps, 10 mV from 0.8 to 1.4 V
  let millivolts = 0
  while millivolts <= 1800
    let volts = millivolts / 1000
    alter vin$channel dc = $&volts
    ac dec 20 1k 10g

    let ac_level = 0 * real(frequency) + volts
    let ac_channel = 0 * real(frequency) + $channel
    wrdata bandwidth.txt v(out) ac_level ac_channel
    set appendwrite

    * A sweep without a crossing leaves crossing unset, so the run fails on
    * the measure and on its use below.
    let gain = vdb(out) - vdb(out)[0]
    meas ac crossing when gain=-3 fall=1
    if f3db_channel < 0 or crossing / 1e6 < f3db_mhz
      let f3db_mhz     = crossing / 1e6
      let f3db_channel = $channel
      let f3db_level_v = volts
    end
    destroy all

    if millivolts >= 800 and millivolts < 1400
      let millivolts = millivolts + 10
    else
      let millivolts = millivolts + 20
    end
  end

  alter vin$channel dc = 0.9
  alter vin$channel ac = 0
  alter esel$channel gain = 0
end

print f3db_mhz
print f3db_channel
print f3db_level_v
.endc
.end
