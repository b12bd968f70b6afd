* sampled deck whose gain is far from its bandwidth
* ----------------------------------------------------------------------------
* sampled_far.sp    Stub deck with a held gain of 0.9 at 100 MHz bandwidth
* ----------------------------------------------------------------------------

vsupply  vdd  0  {vdd}
rload    vdd  0  1k

.control
op
let sampled_gain     = 0.9
let sampled_f3db_mhz = 100
let sampled_level_v  = 1.13
print sampled_gain
print sampled_f3db_mhz
print sampled_level_v
.endc
.end
