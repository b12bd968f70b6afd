# ----------------------------------------------------------------------------
# iso_nfet.tcl    One switch nfet finger in its isolated p-well
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] tg_switch.tcl]

::layout::run {
    set sizes [ossamux::sizes::load $::layout::sizes_file]
    ::rings::segment_cells
    ::layout::begin iso_nfet
    ::tg::iso_nfet $sizes
    ::layout::finish iso_nfet
}
