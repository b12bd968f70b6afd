* ----------------------------------------------------------------------------
* skew_extracted_driver.spice    Small flat gate_driver, Magic-style
* ----------------------------------------------------------------------------

.subckt gate_driver sel en en_b ben ben_b vdd vss
X0 en__label1xt8 buf2__a_99_578t13 vdd__label5xt27 vdd__label5xt26 sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
X1 vss__label6xt17 buf2__a_99_578t8 en__label1xt2 vss__label6xt16 sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X2 ben__label3xt4 en_b__label2xt9 vdd__label5xt30 vdd__label5xt29 sky130_fd_pr__pfet_01v8 ad=0.37 pd=3.17 as=0.37 ps=3.17 w=1.3 l=0.15
X3 vss__label6xt20 en_b__label2xt11 ben__label3xt1 vss__label6xt19 sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.87 as=0.18 ps=1.87 w=0.65 l=0.15
R0 en__label1xt8 en__label1xt2 9.1
R1 ben__label3xt4 ben__label3xt1 14.7
C0 en__label1xt8 vss__label6xt16 0.8f
.ends
