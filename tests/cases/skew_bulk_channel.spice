* ----------------------------------------------------------------------------
* skew_bulk_channel.spice    Small flat bulk-switched mux_channel, Magic-style
* ----------------------------------------------------------------------------

.subckt mux_channel in out sel vdd vss
X0 xdriver_inv1__a_40_3516t1 sel__label0xt1 vss__label1xt1 vss__label1xt2 sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.86 as=0.18 ps=1.86 w=0.65 l=0.15
X1 xdriver_inv1__a_40_3516t2 sel__label0xt2 vdd__label2xt1 vdd__label2xt2 sky130_fd_pr__pfet_01v8 ad=0.37 pd=3.17 as=0.37 ps=3.17 w=1.3 l=0.15
X2 xdriver_inv2__a_2533_3516t1 xdriver_inv1__a_40_3516t3 vss__label1xt3 vss__label1xt4 sky130_fd_pr__nfet_01v8 ad=0.84 pd=6.56 as=0.84 ps=6.56 w=3 l=0.15
X3 xdriver_inv2__a_2533_3516t2 xdriver_inv1__a_40_3516t4 vdd__label2xt3 vdd__label2xt4 sky130_fd_pr__pfet_01v8 ad=1.68 pd=12.56 as=1.68 ps=12.56 w=6 l=0.15
X4 en_b__a_2177_1664t0 xdriver_inv2__a_2533_3516t3 vss__label1xt5 vss__label1xt6 sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.56 as=0.56 ps=4.56 w=2 l=0.15
X5 en_b__a_2177_1664t1 xdriver_inv2__a_2533_3516t4 vdd__label2xt5 vdd__label2xt6 sky130_fd_pr__pfet_01v8 ad=1.12 pd=8.56 as=1.12 ps=8.56 w=4 l=0.15
X6 sel__label0xt3 vdd__label2xt7 xdriver_pass__a_1694_3846t0 vss__label1xt7 sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.86 as=0.18 ps=1.86 w=0.65 l=0.15
X7 sel__label0xt4 vss__label1xt8 xdriver_pass__a_1694_3846t1 vdd__label2xt8 sky130_fd_pr__pfet_01v8 ad=0.37 pd=3.17 as=0.37 ps=3.17 w=1.3 l=0.15
X8 xdriver_buf2__a_1066_3846t1 xdriver_pass__a_1694_3846t2 vss__label1xt9 vss__label1xt10 sky130_fd_pr__nfet_01v8 ad=0.84 pd=6.56 as=0.84 ps=6.56 w=3 l=0.15
X9 xdriver_buf2__a_1066_3846t2 xdriver_pass__a_1694_3846t3 vdd__label2xt9 vdd__label2xt10 sky130_fd_pr__pfet_01v8 ad=1.68 pd=12.56 as=1.68 ps=12.56 w=6 l=0.15
X10 en__a_163_n26t0 xdriver_buf2__a_1066_3846t3 vss__label1xt11 vss__label1xt12 sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.56 as=0.56 ps=4.56 w=2 l=0.15
X11 en__a_163_n26t1 xdriver_buf2__a_1066_3846t4 vdd__label2xt11 vdd__label2xt12 sky130_fd_pr__pfet_01v8 ad=1.12 pd=8.56 as=1.12 ps=8.56 w=4 l=0.15
X12 ben__a_3010_1664t0 en_b__a_2177_1664t2 vss__label1xt13 vss__label1xt14 sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.86 as=0.18 ps=1.86 w=0.65 l=0.15
X13 ben__a_3010_1664t1 en_b__a_2177_1664t3 vdd__label2xt13 vdd__label2xt14 sky130_fd_pr__pfet_01v8 ad=0.37 pd=3.17 as=0.37 ps=3.17 w=1.3 l=0.15
X14 ben_b__a_3290_1664t0 en__a_163_n26t2 vss__label1xt15 vss__label1xt16 sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.86 as=0.18 ps=1.86 w=0.65 l=0.15
X15 ben_b__a_3290_1664t1 en__a_163_n26t3 vdd__label2xt15 vdd__label2xt16 sky130_fd_pr__pfet_01v8 ad=0.37 pd=3.17 as=0.37 ps=3.17 w=1.3 l=0.15
X16 in__label3xt1 en__a_163_n26t10 out__label4xt1 xswitch_nbody__a_40_12t1 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.25
X17 out__label4xt2 en__a_163_n26t11 in__label3xt2 xswitch_nbody__a_40_12t2 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.25
X18 in__label3xt3 en_b__a_2177_1664t10 out__label4xt3 xswitch_pbody__a_900_12t1 sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.25
X19 out__label4xt4 en_b__a_2177_1664t11 in__label3xt4 xswitch_pbody__a_900_12t2 sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.25
X20 out__label4xt5 vss__label1xt17 out__label4xt6 xswitch_nbody__a_40_12t3 sky130_fd_pr__nfet_01v8 ad=1.062 pd=7.925 as=0 ps=0 w=5 l=0.25
X21 in__label3xt5 vdd__label2xt17 in__label3xt5 xswitch_pbody__a_900_12t3 sky130_fd_pr__pfet_01v8 ad=1.425 pd=10.57 as=0 ps=0 w=5 l=0.25
X22 out__label4xt7 en_b__a_2177_1664t12 out__label4xt7 vss__label1xt18 sky130_fd_pr__nfet_01v8 ad=0.71 pd=5.38 as=0 ps=0 w=4.5 l=0.25
X23 out__label4xt8 en__a_163_n26t12 out__label4xt8 vdd__label2xt18 sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.5 as=0 ps=0 w=5.625 l=0.25
X24 xswitch_nbody__a_40_12t4 ben__a_3010_1664t10 in__label3xt6 xswitch_nbody__a_40_12t5 sky130_fd_pr__nfet_01v8 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=0.25
X25 xswitch_nbody__a_40_12t6 ben_b__a_3290_1664t10 vss__label1xt19 vss__label1xt20 sky130_fd_pr__nfet_01v8 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=0.25
X26 xswitch_pbody__a_900_12t4 ben_b__a_3290_1664t11 in__label3xt7 xswitch_pbody__a_900_12t5 sky130_fd_pr__pfet_01v8 ad=1.14 pd=8.57 as=1.14 ps=8.57 w=4 l=0.25
X27 xswitch_pbody__a_900_12t6 ben__a_3010_1664t11 vdd__label2xt19 vdd__label2xt20 sky130_fd_pr__pfet_01v8 ad=1.14 pd=8.57 as=1.14 ps=8.57 w=4 l=0.25
Rw0 en__a_163_n26t0 en__a_163_n26n1 4.2
Rw1 en__a_163_n26t1 en__a_163_n26n1 4.2
Rw2 en__a_163_n26n1 en__a_163_n26t2 3.1
Rw3 en__a_163_n26n1 en__a_163_n26t3 3.1
Rw4 en__a_163_n26n1 en__a_163_n26n2 18.6
Rw5 en__a_163_n26n2 en__a_163_n26t10 12.5
Rw6 en__a_163_n26n2 en__a_163_n26t11 25.0
Rw7 en__a_163_n26n2 en__a_163_n26t12 31.2
Rw8 en_b__a_2177_1664t0 en_b__a_2177_1664n1 4.2
Rw9 en_b__a_2177_1664t1 en_b__a_2177_1664n1 4.2
Rw10 en_b__a_2177_1664n1 en_b__a_2177_1664t2 3.1
Rw11 en_b__a_2177_1664n1 en_b__a_2177_1664t3 3.1
Rw12 en_b__a_2177_1664n1 en_b__a_2177_1664n2 21.4
Rw13 en_b__a_2177_1664n2 en_b__a_2177_1664t10 12.5
Rw14 en_b__a_2177_1664n2 en_b__a_2177_1664t11 25.0
Rw15 en_b__a_2177_1664n2 en_b__a_2177_1664t12 31.2
Rw16 ben__a_3010_1664t0 ben__a_3010_1664n1 6.8
Rw17 ben__a_3010_1664t1 ben__a_3010_1664n1 6.8
Rw18 ben__a_3010_1664n1 ben__a_3010_1664t10 88.0
Rw19 ben__a_3010_1664n1 ben__a_3010_1664t11 104.0
Rw20 ben_b__a_3290_1664t0 ben_b__a_3290_1664n1 6.8
Rw21 ben_b__a_3290_1664t1 ben_b__a_3290_1664n1 6.8
Rw22 ben_b__a_3290_1664n1 ben_b__a_3290_1664t10 97.0
Rw23 ben_b__a_3290_1664n1 ben_b__a_3290_1664t11 91.0
Rw24 xdriver_inv1__a_40_3516t1 xdriver_inv1__a_40_3516t2 2.0
Rw25 xdriver_inv1__a_40_3516t2 xdriver_inv1__a_40_3516t3 5.0
Rw26 xdriver_inv1__a_40_3516t3 xdriver_inv1__a_40_3516t4 2.0
Rw27 xdriver_inv2__a_2533_3516t1 xdriver_inv2__a_2533_3516t2 2.0
Rw28 xdriver_inv2__a_2533_3516t2 xdriver_inv2__a_2533_3516t3 5.0
Rw29 xdriver_inv2__a_2533_3516t3 xdriver_inv2__a_2533_3516t4 2.0
Rw30 xdriver_pass__a_1694_3846t0 xdriver_pass__a_1694_3846t1 2.0
Rw31 xdriver_pass__a_1694_3846t1 xdriver_pass__a_1694_3846t2 5.0
Rw32 xdriver_pass__a_1694_3846t2 xdriver_pass__a_1694_3846t3 2.0
Rw33 xdriver_buf2__a_1066_3846t1 xdriver_buf2__a_1066_3846t2 2.0
Rw34 xdriver_buf2__a_1066_3846t2 xdriver_buf2__a_1066_3846t3 5.0
Rw35 xdriver_buf2__a_1066_3846t3 xdriver_buf2__a_1066_3846t4 2.0
Rw36 sel sel__label0xt1 1.5
Rw37 sel sel__label0xt2 1.5
Rw38 sel sel__label0xt3 1.5
Rw39 sel sel__label0xt4 1.5
Rw40 in in__label3xt1 3.3
Rw41 in in__label3xt2 3.3
Rw42 in in__label3xt3 3.3
Rw43 in in__label3xt4 3.3
Rw44 in in__label3xt5 3.3
Rw45 in in__label3xt6 3.3
Rw46 in in__label3xt7 3.3
Rw47 out out__label4xt1 3.3
Rw48 out out__label4xt2 3.3
Rw49 out out__label4xt3 3.3
Rw50 out out__label4xt4 3.3
Rw51 out out__label4xt5 3.3
Rw52 out out__label4xt6 3.3
Rw53 out out__label4xt7 3.3
Rw54 out out__label4xt8 3.3
Rw55 xswitch_nbody__a_40_12t1 xswitch_nbody__a_40_12t2 40.0
Rw56 xswitch_nbody__a_40_12t2 xswitch_nbody__a_40_12t3 40.0
Rw57 xswitch_nbody__a_40_12t3 xswitch_nbody__a_40_12t4 40.0
Rw58 xswitch_nbody__a_40_12t4 xswitch_nbody__a_40_12t5 40.0
Rw59 xswitch_nbody__a_40_12t5 xswitch_nbody__a_40_12t6 40.0
Rw60 xswitch_pbody__a_900_12t1 xswitch_pbody__a_900_12t2 40.0
Rw61 xswitch_pbody__a_900_12t2 xswitch_pbody__a_900_12t3 40.0
Rw62 xswitch_pbody__a_900_12t3 xswitch_pbody__a_900_12t4 40.0
Rw63 xswitch_pbody__a_900_12t4 xswitch_pbody__a_900_12t5 40.0
Rw64 xswitch_pbody__a_900_12t5 xswitch_pbody__a_900_12t6 40.0
Rw65 vdd vdd__label2xt1 0.5
Rw66 vdd__label2xt1 vdd__label2xt2 0.5
Rw67 vdd__label2xt1 vdd__label2xt3 0.5
Rw68 vdd__label2xt1 vdd__label2xt4 0.5
Rw69 vdd__label2xt1 vdd__label2xt5 0.5
Rw70 vdd__label2xt1 vdd__label2xt6 0.5
Rw71 vdd__label2xt1 vdd__label2xt7 0.5
Rw72 vdd__label2xt1 vdd__label2xt8 0.5
Rw73 vdd__label2xt1 vdd__label2xt9 0.5
Rw74 vdd__label2xt1 vdd__label2xt10 0.5
Rw75 vdd__label2xt1 vdd__label2xt11 0.5
Rw76 vdd__label2xt1 vdd__label2xt12 0.5
Rw77 vdd__label2xt1 vdd__label2xt13 0.5
Rw78 vdd__label2xt1 vdd__label2xt14 0.5
Rw79 vdd__label2xt1 vdd__label2xt15 0.5
Rw80 vdd__label2xt1 vdd__label2xt16 0.5
Rw81 vdd__label2xt1 vdd__label2xt17 0.5
Rw82 vdd__label2xt1 vdd__label2xt18 0.5
Rw83 vdd__label2xt1 vdd__label2xt19 0.5
Rw84 vdd__label2xt1 vdd__label2xt20 0.5
Rw85 vss vss__label1xt1 0.5
Rw86 vss__label1xt1 vss__label1xt2 0.5
Rw87 vss__label1xt1 vss__label1xt3 0.5
Rw88 vss__label1xt1 vss__label1xt4 0.5
Rw89 vss__label1xt1 vss__label1xt5 0.5
Rw90 vss__label1xt1 vss__label1xt6 0.5
Rw91 vss__label1xt1 vss__label1xt7 0.5
Rw92 vss__label1xt1 vss__label1xt8 0.5
Rw93 vss__label1xt1 vss__label1xt9 0.5
Rw94 vss__label1xt1 vss__label1xt10 0.5
Rw95 vss__label1xt1 vss__label1xt11 0.5
Rw96 vss__label1xt1 vss__label1xt12 0.5
Rw97 vss__label1xt1 vss__label1xt13 0.5
Rw98 vss__label1xt1 vss__label1xt14 0.5
Rw99 vss__label1xt1 vss__label1xt15 0.5
Rw100 vss__label1xt1 vss__label1xt16 0.5
Rw101 vss__label1xt1 vss__label1xt17 0.5
Rw102 vss__label1xt1 vss__label1xt18 0.5
Rw103 vss__label1xt1 vss__label1xt19 0.5
Rw104 vss__label1xt1 vss__label1xt20 0.5
Cw0 en__a_163_n26n2 vss__label1xt1 4.1e-15
Cw1 en_b__a_2177_1664n2 vss__label1xt1 4.6e-15
Cw2 ben__a_3010_1664n1 vss__label1xt1 1.2e-15
Cw3 ben_b__a_3290_1664n1 vss__label1xt1 1.3e-15
Cw4 en__a_163_n26n2 out__label4xt1 1.5e-15
Cw5 en_b__a_2177_1664n2 out__label4xt3 1.5e-15
Cw6 ben__a_3010_1664n1 en__a_163_n26n2 2.5e-17
Cw7 xswitch_nbody__a_40_12t1 vss__label1xt1 8.0e-15
Cw8 xswitch_pbody__a_900_12t1 vss__label1xt1 6.0e-15
.ends
