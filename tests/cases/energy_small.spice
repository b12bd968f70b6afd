* ----------------------------------------------------------------------------
* energy_small.spice    Small netlist for the energy branch copy
* ----------------------------------------------------------------------------

.subckt tg_switch in out en en_b ben ben_b vdd vss
xn_main    in    en    out   nbody sky130_fd_pr__nfet_01v8 w=5 l=0.25
xp_main    in    en_b  out   pbody sky130_fd_pr__pfet_01v8 w=5 l=0.25
xp_edge    out   vdd   out   pbody sky130_fd_pr__pfet_01v8 w=5 l=0.25
xp_edge_in in    vdd   in    pbody sky130_fd_pr__pfet_01v8 w=5 l=0.25
xn_tie     nbody ben   in    nbody sky130_fd_pr__nfet_01v8 w=2 l=0.25
xn_rail    nbody ben_b vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.25
xp_tie     pbody ben_b in    pbody sky130_fd_pr__pfet_01v8 w=4 l=0.25
xp_rail    pbody ben   vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.25
xp_dummy   out   en    out   vdd  sky130_fd_pr__pfet_01v8 w=5 l=0.25
.ends tg_switch

.subckt gate_driver sel en en_b ben ben_b vdd vss
xp_inv1    inv1  sel   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
xp_inv2    inv2  inv1  vdd   vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15
xp_en_b    en_b  inv2  vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
xn_pass    sel   vdd   pass  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp_pass    sel   vss   pass  vdd  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
xp_buf2    buf2  pass  vdd   vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15
xp_en      en    buf2  vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
xp_ben     ben   en_b  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
xp_ben_b   ben_b en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends gate_driver
