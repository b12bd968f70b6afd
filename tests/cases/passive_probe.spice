* ----------------------------------------------------------------------------
* passive_probe.spice    One res_high_po and one MIM for loader tests
* ----------------------------------------------------------------------------

.subckt passive_probe r_a r_b c_top vss
xres   r_a    r_b  vss  sky130_fd_pr__res_high_po  w=0.35  l=10
xcap   c_top  vss       sky130_fd_pr__cap_mim_m3_1 w=10    l=10
.ends passive_probe
