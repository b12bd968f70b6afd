* ----------------------------------------------------------------------------
* sampled_stub.spice    RC channel in place of ossamux for the sampled deck
* ----------------------------------------------------------------------------

* One channel: a conductance of 1 / r while sel is high, into 1 pF, which
* sets a bandwidth of 1 / (2 pi r 1p), equal at every level. It falls to
* zero with sel. r is 1550 Ohm at 27 C (102.7 MHz, a first-order gain of
* 0.716 at 100 MHz) and 1635 Ohm at 85 C (97.3 MHz, 0.697), so ss_cold
* lies just over the limit and ss_hot just under it.
.subckt sampled_channel in out sel vdd vss
ben    en   0    v = v(sel)
btrack in   out  i = v(in, out) * v(en) / (1.8 * (temper < 50 ? 1550 : 1635))
.ends sampled_channel

.subckt sampled_mux in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ out vdd vss
xch0  in0  out  sel0  vdd  vss  sampled_channel
chold out  0    1p
.ends sampled_mux

.subckt ossamux in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ out vdd vss
xmux in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ out vdd vss sampled_mux
.ends ossamux
