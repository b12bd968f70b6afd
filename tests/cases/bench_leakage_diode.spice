* ----------------------------------------------------------------------------
* bench_leakage_diode.spice    ossamux stand-in, a kit diode on each pin
* ----------------------------------------------------------------------------

* The pw2nd diode's series resistance of about 1e-11 Ohm loses the current
* of a source on its pin at 1.8 V to rounding by some uA.
.subckt ossamux in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 out vdd vss
xd0 vss in0 sky130_fd_pr__diode_pw2nd_05v5 area=38.64 perim=130
xd1 vss in1 sky130_fd_pr__diode_pw2nd_05v5 area=38.64 perim=130
xd2 vss in2 sky130_fd_pr__diode_pw2nd_05v5 area=38.64 perim=130
xd3 vss in3 sky130_fd_pr__diode_pw2nd_05v5 area=38.64 perim=130
xd4 vss in4 sky130_fd_pr__diode_pw2nd_05v5 area=38.64 perim=130
xd5 vss in5 sky130_fd_pr__diode_pw2nd_05v5 area=38.64 perim=130
xd6 vss in6 sky130_fd_pr__diode_pw2nd_05v5 area=38.64 perim=130
xd7 vss in7 sky130_fd_pr__diode_pw2nd_05v5 area=38.64 perim=130
rout out vss 1g
.ends ossamux
