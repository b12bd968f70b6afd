* ----------------------------------------------------------------------------
* bench_leakage_paths.spice    ossamux stand-in, pad 0 with a known core load
* ----------------------------------------------------------------------------

* Pad 0 is the pad cell as drawn, and its core leaks 0.9 nA to vdd at 0 V
* and 1.8 nA to vss at 1.8 V through two resistors.
.subckt pad_cell pad core vdd vss
xd_up    pad  vdd  sky130_fd_pr__diode_pd2nw_05v5 area=38.64 perim=130
xd_down  vss  pad  sky130_fd_pr__diode_pw2nd_05v5 area=38.64 perim=130
xres0    pad  core vss sky130_fd_pr__res_high_po w=5.73 l=4.36
xres1    pad  core vss sky130_fd_pr__res_high_po w=5.73 l=4.36
xres2    pad  core vss sky130_fd_pr__res_high_po w=5.73 l=4.36
xres3    pad  core vss sky130_fd_pr__res_high_po w=5.73 l=4.36
.ends pad_cell

.subckt ossamux in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 out vdd vss
xpad0  in0  pin0  vdd  vss  pad_cell
rup    pin0 vdd   2g
rdown  pin0 vss   1g
rout   out  vss   1g
.ends ossamux
