* ----------------------------------------------------------------------------
* channel_bins.spice    Model cards for the kit reader
* ----------------------------------------------------------------------------

.subckt sky130_fd_pr__nfet_01v8 d g s b
.model same.1 nmos
+ cjs = {1e-3*scale_cj} mjs = 0.5
.model same.2 nmos
+ cjs = {1e-3 * scale_cj} mjs = 0.5
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b
.model differ.1 pmos
+ cjs = 1e-3 mjs = 0.5
.model differ.2 pmos
+ cjs = 2e-3 mjs = 0.5
.ends sky130_fd_pr__pfet_01v8
