* ----------------------------------------------------------------------------
* channel_one.spice    One-device channels for the hand estimate
* ----------------------------------------------------------------------------

* an off nfet from in to out in the substrate, with 1 um2 of drain on out
.subckt one_off in out sel vdd vss
xn in vss out vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0 as=1 pd=0 ps=1
.ends one_off

* the same in a switched well that a tie joins to in, with 1 pF of wiring
* from out to vss
.subckt one_well in out sel vdd vss
xn in vss out nb sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=1 as=1 pd=1 ps=1
xtie nb ben in nb sky130_fd_pr__nfet_01v8 w=1 l=0.25
c1 out__piece1 vss 1p
r1 out out__piece1 10
xdrive sel ben vdd vss inv
.ends one_well

.subckt inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends inv

* a diode, which the hand estimate does not read
.subckt one_diode in out sel vdd vss
d1 out vss dmodel
.ends one_diode
