# ----------------------------------------------------------------------------
# extract_probe.tcl    Prints the drawn devices and junctions of built cells
# ----------------------------------------------------------------------------
#
# Reads OSSAMUX_BUILD/mag, extracts a flat copy of each cell named in
# OSSAMUX_CELLS into OSSAMUX_BUILD/ext and prints one line per device (cell,
# model, w and l in um) and one line per named net with its n and p
# diffusion (cell, net, n area, n perimeter, p area, p perimeter in um).

if {[catch {
    set build [file normalize $env(OSSAMUX_BUILD)]
    set folder [file join $build ext]
    file mkdir $folder

    # The node records give area and perimeter by resistance class, in the
    # order of the first extract style's resist lines.
    set tech [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    set handle [open $tech r]
    set classes {}
    set inside 0
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*style\s} $line] && $inside} {
            if {[llength $classes] > 0} break
        }
        if {[regexp {^extract} $line]} {
            set inside 1
        }
        if {$inside && [regexp {^\s*resist\s+(\S+)} $line -> types]} {
            lappend classes $types
        }
    }
    close $handle
    set ndiff [lsearch -glob $classes {(\*ndiff,*}]
    set pdiff [lsearch -glob $classes {(\*pdiff,*}]
    if {$ndiff < 0 || $pdiff < 0} {
        error "no ndiff or pdiff resist class in $tech"
    }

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
        set scale 1.0
        foreach line [split [read $handle] \n] {
            if {[regexp {^scale\s+\S+\s+\S+\s+(\S+)} $line -> lambda]} {
                set scale [expr {$lambda * 1e-8}]
            }
            if {[regexp {^device\s+\S+\s+(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+l=(\d+)\s+w=(\d+)} $line -> model l w]} {
                puts [format "DEVICE %s %s %.3f %.3f" $cell $model [expr {$w * $scale}] [expr {$l * $scale}]]
            }
            if {[regexp {^(node|substrate)\s+"([^"]+)"\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(.*)$} $line -> - net pairs]} {
                set na [lindex $pairs [expr {2 * $ndiff}]]
                set np [lindex $pairs [expr {2 * $ndiff + 1}]]
                set pa [lindex $pairs [expr {2 * $pdiff}]]
                set pp [lindex $pairs [expr {2 * $pdiff + 1}]]
                puts [format "NODE %s %s %.4f %.4f %.4f %.4f" $cell $net \
                    [expr {$na * $scale * $scale}] [expr {$np * $scale}] \
                    [expr {$pa * $scale * $scale}] [expr {$pp * $scale}]]
            }
        }
        close $handle
    }
} message]} {
    puts stderr "extract_probe: $message"
    exit 1
}
quit -noprompt
