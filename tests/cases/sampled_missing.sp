* sampled deck that never prints the gain
* ----------------------------------------------------------------------------
* sampled_missing.sp    Stub deck without sampled_gain
* ----------------------------------------------------------------------------

vsupply  vdd  0  {vdd}
rload    vdd  0  1k

.control
op
let sampled_f3db_mhz = 182.7
let sampled_level_v  = 1.13
print sampled_f3db_mhz
print sampled_level_v
.endc
.end
