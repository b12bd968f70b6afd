* models loaded by a .library card
vsupply  vdd  0  {vdd}
rload    vdd  0  1k
.library /nowhere/sky130.lib.spice tt
.end
