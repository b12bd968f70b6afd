* junctions_extracted.spice    Extracted-style lines for the junction restore
.subckt pair in out en vdd vss
X0 out__label4xt13 en__a_163_n26t66 out__label4xt13 vdd__label2xt10 sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0 ps=0 w=5 l=0.25
X1 in__label3xt49 en__a_163_n26t21 out__label4xt76 vss__label1xt38 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.25
X2 out__label4xt62 vss__label1xt80 out__label4xt61 vss__label1xt81 sky130_fd_pr__nfet_01v8 ad=1.425 pd=10.57 as=0 ps=0 w=5 l=0.25
X3 out__label4xt2 en__a_1 out__label4xt2 vss__label1xt8 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.2 ps=1.3 w=5 l=0.25
Cw0 en__a_163_n26n141 out__label4xn231 2.5245e-15
R0 out__label4xt13 out__label4xn231 0.5
.ends pair
