* ----------------------------------------------------------------------------
* library_tt_only.spice    Model library of one empty plain section
* ----------------------------------------------------------------------------

.lib tt
.endl tt
