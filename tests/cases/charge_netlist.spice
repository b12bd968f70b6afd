* ----------------------------------------------------------------------------
* charge_netlist.spice    Cut-down ossamux netlist for the copy tests
* ----------------------------------------------------------------------------

.subckt tg_switch in out en en_b ben ben_b vdd vss
xn_main    in    en    out   nbody sky130_fd_pr__nfet_01v8 w=5.000 l=0.25 m=16 mult=16
xp_main    in    en_b  out   pbody sky130_fd_pr__pfet_01v8 w=5.000 l=0.25 m=25 mult=25
xn_tie     nbody ben   in    nbody sky130_fd_pr__nfet_01v8 w=2 l=0.25
xn_rail    nbody ben_b vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.25
xp_tie     pbody ben_b in    pbody sky130_fd_pr__pfet_01v8 w=4 l=0.25
xp_rail    pbody ben   vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.25
xn_dummy   out   en_b  out   vss  sky130_fd_pr__nfet_01v8 w=5.000 l=0.25 m=8 mult=8
xp_dummy   out   en    out   vdd  sky130_fd_pr__pfet_01v8 w=6.250 l=0.25 m=10 mult=10
.ends tg_switch

.subckt gate_driver sel en en_b ben ben_b vdd vss
xn_en_b    en_b  sel   vss   vss  sky130_fd_pr__nfet_01v8 w=2.000 l=0.15
xp_en_b    en_b  sel   vdd   vdd  sky130_fd_pr__pfet_01v8 w=4.000 l=0.15
.ends gate_driver

.subckt mux_channel in out sel vdd vss
xdriver sel en en_b ben ben_b vdd vss gate_driver
xswitch in out en en_b ben ben_b vdd vss tg_switch
.ends mux_channel

.subckt mux8 in0 in1 sel0 sel1 out vdd vss
xch0 in0 out sel0 vdd vss mux_channel
xch1 in1 out sel1 vdd vss mux_channel
.ends mux8
