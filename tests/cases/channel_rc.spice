* ----------------------------------------------------------------------------
* channel_rc.spice    Channel stand-ins of known capacitance and Ron
* ----------------------------------------------------------------------------

* Selected, a resistor of 100 Ohm + 50 exp(-((in - 1.1) / 0.1)^2) joins in
* to out; off, nothing does. Out carries 1 pF and in 0.5 pF to vss.
.subckt rc_one in out sel vdd vss
bswitch in out i = (v(in) - v(out)) * v(sel) / v(vdd)
+ / (100 + 50 * exp(-(v(in) - 1.1) * (v(in) - 1.1) / 0.01))
cout out vss 1p
cin in vss 0.5p
.ends rc_one

* the same with 2 pF on out
.subckt rc_double in out sel vdd vss
bswitch in out i = (v(in) - v(out)) * v(sel) / v(vdd)
+ / (100 + 50 * exp(-(v(in) - 1.1) * (v(in) - 1.1) / 0.01))
cout out vss 2p
cin in vss 0.5p
.ends rc_double

* ports in another order
.subckt rc_turned out in sel vdd vss
rthrough in out 100
.ends rc_turned
