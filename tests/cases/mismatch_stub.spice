* ----------------------------------------------------------------------------
* mismatch_stub.spice    Two kit nfets in place of mux8
* ----------------------------------------------------------------------------

.subckt mux8 in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ out vdd vss
xn0  in0  sel0  out  vss  sky130_fd_pr__nfet_01v8 w=5 l=0.25
xn7  in7  sel7  out  vss  sky130_fd_pr__nfet_01v8 w=5 l=0.25
.ends mux8
