* bandwidth_range.sp    Bandwidth over the input range, schematic switch
*
* Eight tg_switch channels on a cap_mim_m3_1 load; channel 0 selected and
* fed through the series resistor, the other seven off. Run from the project
* root after make netlists:
*   ngspice -b doc/reports/bandwidth_range.sp
* with the corner chosen by the .lib and .include lines below.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include build/cells/tg_switch.spice
.temp 27
.param supply=1.8 series=70

vdd vdd 0 {supply}
vss vss 0 0
ven  en  0 {supply}
venb en_b 0 0
voff  off  0 0
voffb off_b 0 {supply}

* selected channel
vin pad 0 dc 0.9 ac 1
rseries pad in0 {series}
x0 in0 out en en_b vdd vss tg_switch

* seven off channels, inputs at mid-rail
vmid mid 0 0.9
x1 mid out off off_b vdd vss tg_switch
x2 mid out off off_b vdd vss tg_switch
x3 mid out off off_b vdd vss tg_switch
x4 mid out off off_b vdd vss tg_switch
x5 mid out off off_b vdd vss tg_switch
x6 mid out off off_b vdd vss tg_switch
x7 mid out off off_b vdd vss tg_switch

* 1 pF sampling capacitor, 21.6 um square
xcap out vss sky130_fd_pr__cap_mim_m3_1 w=21.6 l=21.6

.control
set num_threads=1
foreach input 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8
  alter vin dc = $input
  ac dec 40 1k 10g
  let gain = db(v(out))
  let target = gain[0] - 3
  meas ac f3db when gain=$&target fall=1
  let megahertz = f3db / 1e6
  echo "f3db_mhz input=$input = $&megahertz"
end
quit
.endc
.end
