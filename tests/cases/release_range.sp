* pedestal range deck with fixed figures
* ----------------------------------------------------------------------------
* release_range.sp    Stub deck of the pedestal over the input range
* ----------------------------------------------------------------------------

vsupply  vdd  0  {vdd}
rload    vdd  0  1k

.control
op
echo "range_level_v = 0.1"
echo "range_pedestal_mv = 6.5"
echo "range_level_v = 0.9"
echo "range_pedestal_mv = -0.25"
echo "range_level_v = 1.7"
echo "range_pedestal_mv = -7.0"
echo "range_worst_mv = 7.0"
echo "range_worst_level_v = 1.7"
.endc
.end
