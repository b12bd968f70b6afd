* ----------------------------------------------------------------------------
* charge_models_missing.spice    Kit model bins, one without pbswgs
* ----------------------------------------------------------------------------

.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.model nshort_model.1 nmos
+ level = 54 lmin = 2.5E-7 lmax = 5E-7 wmin = 3E-6 wmax = 7E-6
+ mjs = 0.44 pbs = 0.729 mjsws = 9E-4 pbsws = 0.2 mjswgs = 0.8
.ends sky130_fd_pr__nfet_01v8

.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
.model pshort_model.1 pmos
+ level = 54 lmin = 2.5E-7 lmax = 5E-7 wmin = 3E-6 wmax = 7E-6
+ mjs = {0.34629*sw_grading} pbs = 0.6587 mjsws = 0.29781 pbsws = 0.7418
+ mjswgs = 0.9274 pbswgs = 1.4338
.ends sky130_fd_pr__pfet_01v8
