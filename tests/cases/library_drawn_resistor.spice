* ----------------------------------------------------------------------------
* library_drawn_resistor.spice    A library of one tt_mm section for the tests
* ----------------------------------------------------------------------------
*
* Its one parameter is drawn from a gauss of mean 1000 and sigma 100 on every
* reset, so a Monte Carlo run over it needs no kit parse.

.lib tt_mm
.param rdraw = agauss(1000, 100, 1)
.endl tt_mm
