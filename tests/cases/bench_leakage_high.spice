* ----------------------------------------------------------------------------
* bench_leakage_high.spice    ossamux stand-in, channel 5 leaks most at 1.8 V
* ----------------------------------------------------------------------------

* Each channel leaks through resistors from its pin to vdd, to vss and to
* out. Channel 5 draws 1.8 nA at 1.8 V, channel 2 0.9 nA at 0 V and
* channel 6 0.6 nA at either level through out.
.subckt leak_channel in out vdd vss rup=1t rdown=1t rout=1t
rup    in  vdd  {rup}
rdown  in  vss  {rdown}
rout   in  out  {rout}
.ends leak_channel

.subckt ossamux in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 out vdd vss
xch0 in0 out vdd vss leak_channel
xch1 in1 out vdd vss leak_channel
xch2 in2 out vdd vss leak_channel rup=2g
xch3 in3 out vdd vss leak_channel
xch4 in4 out vdd vss leak_channel
xch5 in5 out vdd vss leak_channel rdown=1g
xch6 in6 out vdd vss leak_channel rout=3g
xch7 in7 out vdd vss leak_channel
.ends ossamux
