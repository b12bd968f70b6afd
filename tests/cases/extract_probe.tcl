# ----------------------------------------------------------------------------
# extract_probe.tcl    Prints the drawn devices of built cells
# ----------------------------------------------------------------------------
#
# Reads OSSAMUX_BUILD/mag, extracts a flat copy of each cell named in
# OSSAMUX_CELLS into OSSAMUX_BUILD/ext and prints one line per device: cell,
# model, w and l in um.

if {[catch {
    set build [file normalize $env(OSSAMUX_BUILD)]
    set folder [file join $build ext]
    file mkdir $folder
    addpath [file join $build mag]
    foreach cell $env(OSSAMUX_CELLS) {
        load $cell
        select top cell
        flatten ${cell}_flat
        load ${cell}_flat
        select top cell
        extract path $folder
        extract all
        set handle [open [file join $folder ${cell}_flat.ext] r]
        foreach line [split [read $handle] \n] {
            if {[regexp {^device\s+\S+\s+(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+l=(\d+)\s+w=(\d+)} $line -> model l w]} {
                puts [format "DEVICE %s %s %.3f %.3f" $cell $model [expr {$w * 0.005}] [expr {$l * 0.005}]]
            }
        }
        close $handle
    }
} message]} {
    puts stderr "extract_probe: $message"
    exit 1
}
quit -noprompt
