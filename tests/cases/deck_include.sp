* corner file included by the bench
.include corners/tt.spice
vsupply  vdd  0  {vdd}
rload    vdd  0  1k
.end
