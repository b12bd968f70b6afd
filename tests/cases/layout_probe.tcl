# ----------------------------------------------------------------------------
# layout_probe.tcl    Prints what the switch layout draws from a sizes file
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. layout tg_switch.tcl]

::layout::run {
    set sizes [ossamux::sizes::load $env(OSSAMUX_SIZES)]
    ::layout::begin probe
    set plan [::tg::plan $sizes]
    ::tg::draw $sizes
    foreach type {n p} diff {ndiff pdiff} {
        set counts [dict create main 0 dummy 0 edge 0]
        foreach finger [::tg::fingers $sizes $type] {
            dict incr counts $finger
        }
        select top cell
        select clear
        select area $diff
        set bbox [select bbox]
        set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.005}]
        puts [format "PROBE %s %d %d %d %.3f" $type [dict get $counts main] \
            [dict get $counts dummy] [dict get $counts edge] $height]
    }
}
