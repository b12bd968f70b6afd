# ----------------------------------------------------------------------------
# common.tcl    Drawing helpers shared by the layout scripts
# ----------------------------------------------------------------------------
#
# Coordinates are in um on the 5 nm grid. Every script sources this file from
# Magic, started in the project root.

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require ossamux::sizes

# Tests point the scripts at another sizes file and build folder
namespace eval ::layout {
    variable sizes_file [file join $::root cells sizes.txt]
    variable build [file join $::root build]
    if {[info exists ::env(OSSAMUX_SIZES)]} {
        set sizes_file [file normalize $::env(OSSAMUX_SIZES)]
    }
    if {[info exists ::env(OSSAMUX_BUILD)]} {
        set build [file normalize $::env(OSSAMUX_BUILD)]
    }
}

# ----------------------------------------------------------------------------
# Rule values (um)
# ----------------------------------------------------------------------------

namespace eval ::layout {
    variable rule
    array set rule {
        contact          0.17
        contact_to_gate  0.055
        diff_over_cont   0.06
        poly_over_diff   0.13
        poly_to_diff     0.075
        poly_space       0.21
        polycont_to_diff 0.19
        li_width         0.17
        li_space         0.17
        li_over_cont     0.08
        m1_width         0.14
        m1_space         0.14
        m1_over_mcon     0.06
        via1             0.26
        m1_over_via1     0.03
        via2             0.28
        m2_over_via2     0.045
        m3_over_via2     0.025
        m2_width         0.14
        m2_space         0.14
        m3_width         0.3
        m3_space         0.3
        tap_width        0.29
        nwell_over_pdiff 0.18
        nwell_over_ntap  0.18
        nwell_space      1.27
        diff_to_nwell    0.34
        tap_to_diff      0.13
    }
}

# ----------------------------------------------------------------------------
# Cell set-up and output
# ----------------------------------------------------------------------------

proc ::layout::begin {cell} {
    variable build
    variable current $cell
    drc off
    snap internal

    # A stale .mag would be loaded with its old instances, so start empty
    file delete [file join $build mag $cell.mag]
    load $cell -silent
    select top cell
    erase
    box values 0 0 0 0
}

# Writes the .mag into build/mag and the GDS into build/gds
proc ::layout::finish {cell} {
    variable build
    file mkdir [file join $build mag] [file join $build gds]
    select top cell

    # save writes into the working folder, whatever path it is given
    set here [pwd]
    cd [file join $build mag]
    save $cell
    cd $here
    gds write [file join $build gds $cell.gds]
}

# Runs a layout script body and leaves Magic, with exit status 1 on any error
proc ::layout::run {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "layout: $message"
        exit 1
    }
    quit -noprompt
}

proc ::layout::um {value} {
    return [format %.3fum $value]
}

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

proc ::layout::rect {layer x1 y1 x2 y2} {
    variable extent
    if {[info exists extent]} {
        if {$extent eq ""} {
            set extent [list $x1 $y1 $x2 $y2]
        } else {
            lassign $extent a b c d
            set extent [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] \
                             [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        }
        return
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Bounding box of what a script would paint, painting nothing
proc ::layout::measure {script} {
    variable extent
    set extent ""
    set status [catch {uplevel 1 $script} message options]
    set box $extent
    unset extent
    if {$status} {
        return -options $options $message
    }
    if {$box eq ""} {
        return -code error "the script paints nothing"
    }
    return $box
}

proc ::layout::wipe {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}

# Port label on a metal shape, with its Magic port number
proc ::layout::pin {name layer x1 y1 x2 y2 index {class inout}} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.1um 0 0 0 c $layer
    select area label
    port make $index
    port class $class
    port use [expr {$name eq "vdd" ? "power" : ($name eq "vss" ? "ground" : "signal")}]
    select clear
}

# Net label on a shape, without a port
proc ::layout::tag {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.1um 0 0 0 c $layer
}

# Stack of vias from metal1 (or metal2) up to metal2 or metal3, centred on
# one point
proc ::layout::via_stack {x y top {bottom m1}} {
    variable rule
    set half [expr {$rule(via2) / 2.0 + $rule(m2_over_via2)}]
    if {$bottom eq "m1"} {
        set v [expr {$rule(via1) / 2.0}]
        rect metal1 [expr {$x - $v - $rule(m1_over_via1)}] [expr {$y - $v - $rule(m1_over_via1)}] \
                    [expr {$x + $v + $rule(m1_over_via1)}] [expr {$y + $v + $rule(m1_over_via1)}]
        rect via1 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
    }
    rect metal2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$top eq "m3"} {
        set v [expr {$rule(via2) / 2.0}]
        rect via2 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
        set m [expr {$v + $rule(m3_over_via2) + 0.03}]
        rect metal3 [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
    }
}
