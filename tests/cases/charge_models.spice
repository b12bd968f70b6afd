* ----------------------------------------------------------------------------
* charge_models.spice    Kit model bins cut down to their junction law
* ----------------------------------------------------------------------------

.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}

.model nshort_model.1 nmos
+ level = 54 lmin = 2.5E-7 lmax = 5E-7 wmin = 5E-6
+ wmax = 7E-6 version = 4.5
+ cjs = {sw_nsd_pw_cj} mjs = 0.44 mjsws = 9E-4
+ cjsws = {3.67354204E-11*sw_func_nsd_pw_cj} cjswgs = {2.38232788E-10*sw_func_nsd_pw_cj} mjswgs = 0.8
+ pbs = 0.729 pbsws = 0.2 pbswgs = 0.95578

.model nshort_model.2 nmos
+ level = 54 lmin = 2.5E-7 lmax = 5E-7 wmin = 3E-6
+ wmax = 5E-6 version = 4.5
+ mjs = 0.44 pbs = 0.729 ; area
* side and gate edge
+ mjsws = 9E-4 pbsws = 0.2 mjswgs = 0.8 pbswgs = 0.95578

.model nshort_model.3 nmos
+ level = 54 lmin = 1.5E-7 lmax = 2.5E-7 wmin = 1E-6
+ wmax = 3E-6 version = 4.5
+ mjs = 0.3 pbs = 0.7 mjsws = 0.1 pbsws = 0.5 mjswgs = 0.5 pbswgs = 1.0
.ends sky130_fd_pr__nfet_01v8

.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.model nlvt_model.1 nmos
+ level = 54 lmin = 1E-7 lmax = 1E-5 wmin = 1E-7 wmax = 1E-3
+ mjs = 0.9 pbs = 0.9 mjsws = 0.9 pbsws = 0.9 mjswgs = 0.9 pbswgs = 0.9
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
.model pshort_model.1 pmos
+ level = 54 lmin = 2.5E-7 lmax = 5E-7 wmin = 3E-6 wmax = 7E-6
+ mjs = 0.34629 pbs = 0.6587 mjsws = 0.29781 pbsws = 0.7418
+ mjswgs = 0.9274 pbswgs = 1.4338
.ends sky130_fd_pr__pfet_01v8
