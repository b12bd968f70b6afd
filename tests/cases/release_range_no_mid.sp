* pedestal range deck without mid-rail
* ----------------------------------------------------------------------------
* release_range_no_mid.sp    Stub deck without the mid-rail level
* ----------------------------------------------------------------------------

vsupply  vdd  0  {vdd}
rload    vdd  0  1k

.control
op
echo "range_level_v = 0.1"
echo "range_pedestal_mv = 6.5"
echo "range_level_v = 1.1"
echo "range_pedestal_mv = -0.25"
echo "range_level_v = 1.7"
echo "range_pedestal_mv = -7.0"
echo "range_worst_mv = 7.0"
echo "range_worst_level_v = 1.7"
.endc
.end
