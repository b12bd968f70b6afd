# ----------------------------------------------------------------------------
# mux_channel.tcl    Channel: bulk-switched switch and its gate driver
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] tg_switch.tcl]

namespace eval ::channel {
    # driver above the switch's phase tracks
    variable driver_gap 1.0
    # supply wires outside the switch
    variable supply_gap 1.0
    variable supply     0.6
}

# Pin boxes of the gate driver, built beforehand by its own script
proc ::channel::driver_pins {} {
    set path [file join $::layout::build mag gate_driver.pins]
    if {![file readable $path]} {
        return -code error "$path is missing: build the gate driver first"
    }
    set pins [dict create]
    set handle [open $path r]
    foreach line [split [read $handle] \n] {
        if {[llength $line] == 6} {
            dict set pins [lindex $line 0] [lrange $line 2 5]
        }
    }
    close $handle
    foreach name {sel en en_b ben ben_b vdd vss} {
        if {![dict exists $pins $name]} {
            return -code error "gate_driver.pins has no pin $name"
        }
    }
    return $pins
}

# Offset of the driver in x that keeps each pin's metal3 drop to its track
# one pitch from every drop of the switch that runs beside it
proc ::channel::driver_x {plan pins width} {
    set pitch $::tg::wire_pitch
    lassign [dict get $plan outline] x1 - x2 -
    set centre [expr {($x1 + $x2 - $width) / 2.0}]
    set tracks [dict get $plan tracks]
    for {set step 0} {$step < 400} {incr step} {
        set shift [expr {($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.05}]
        set offset [::tg::Snap [expr {$centre + $shift}]]
        set clear 1
        foreach name {en en_b ben ben_b} {
            lassign [dict get $pins $name] px1 - px2 -
            set x [expr {$offset + ($px1 + $px2) / 2.0}]
            set from [dict get $tracks $name]
            if {$x < $x1 + 1.0 || $x > $x2 - 0.5} {
                set clear 0
                break
            }
            dict for {vertical span} [dict get $plan verticals] {
                lassign $span vx - - vy2
                if {$vy2 > $from && abs($vx - $x) < $pitch} {
                    set clear 0
                }
            }
            foreach other {en en_b ben ben_b} {
                if {$other eq $name} continue
                lassign [dict get $pins $other] ox1 - ox2 -
                set x_other [expr {$offset + ($ox1 + $ox2) / 2.0}]
                if {abs($x_other - $x) < $pitch} {
                    set clear 0
                }
            }
        }
        if {$clear} {
            return $offset
        }
    }
    return -code error "no place for the gate driver keeps its pin drops clear of the switch's"
}

::layout::run {

set sizes [ossamux::sizes::load $::layout::sizes_file]
set pins [::channel::driver_pins]

# ----------------------------------------------------------------------------
# Switch
# ----------------------------------------------------------------------------

::rings::segment_cells
::layout::begin tg_switch
set plan [::tg::draw $sizes]
::layout::finish tg_switch

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

::layout::begin mux_channel
addpath [file join $::layout::build mag]
box 0 0 0 0
getcell tg_switch child 0 0 parent 0 0

lassign [dict get $pins vdd] - - width height
set driver_x [::channel::driver_x $plan $pins $width]
set driver_y [::tg::Snap [expr {[lindex [dict get $plan outline] 3] + $::channel::driver_gap}]]
box 0 0 0 0
getcell gate_driver child 0 0 parent [::layout::um $driver_x] [::layout::um $driver_y]

proc driver_pin {name} {
    global pins driver_x driver_y
    lassign [dict get $pins $name] x1 y1 x2 y2
    return [list [expr {$x1 + $driver_x}] [expr {$y1 + $driver_y}] \
                 [expr {$x2 + $driver_x}] [expr {$y2 + $driver_y}]]
}

# ----------------------------------------------------------------------------
# Phases: a metal3 drop from each driver pin to its track
# ----------------------------------------------------------------------------

foreach net {en en_b ben ben_b} {
    lassign [driver_pin $net] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    set track [dict get $plan tracks $net]
    ::layout::via_stack $x $y m3 m2
    ::layout::via_stack $x $track m3 m2
    ::layout::rect metal3 [expr {$x - 0.2}] [expr {$track - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

lassign [dict get $plan outline] ox1 oy1 ox2 oy2
set gap    $::channel::supply_gap
set supply $::channel::supply

# vdd: from the deep n-well ring, left of the switch, up to the driver's
# top rail
lassign [dict get $plan deep_outer] dx1 dy1
lassign [driver_pin vdd] rx1 ry1 rx2 ry2
set vx2 [expr {$ox1 - $gap}]
set vx1 [expr {$vx2 - $supply}]
set vy  [expr {$dy1 + 1.0}]
::layout::rect metal2 $vx1 [expr {$vy - 0.2}] [expr {$dx1 + 0.38}] [expr {$vy + 0.2}]
::layout::rect via1 [expr {$dx1 + 0.075}] [expr {$vy - 0.13}] [expr {$dx1 + 0.335}] [expr {$vy + 0.13}]
::layout::rect metal1 [expr {$dx1 + 0.06}] [expr {$vy - 0.2}] [expr {$dx1 + 0.35}] [expr {$vy + 0.2}]
::layout::rect metal2 $vx1 [expr {$vy - 0.2}] $vx2 $ry2
::layout::rect metal2 $vx1 $ry1 [expr {$rx1 + 0.4}] $ry2
::layout::rect via1 [expr {$rx1 + 0.07}] [expr {($ry1 + $ry2) / 2.0 - 0.13}] \
                    [expr {$rx1 + 0.33}] [expr {($ry1 + $ry2) / 2.0 + 0.13}]

# vss: from the nfet dummies' ring, right of the switch, up to the
# driver's bottom rail
lassign [dict get $plan ndummy_outer] - ny1 nx2 -
lassign [driver_pin vss] sx1 sy1 sx2 sy2
set wx1 [expr {$ox2 + $gap}]
set wx2 [expr {$wx1 + $supply}]
set wy  [expr {$ny1 + 1.0}]
::layout::rect metal2 [expr {$nx2 - 0.38}] [expr {$wy - 0.2}] $wx2 [expr {$wy + 0.2}]
::layout::rect via1 [expr {$nx2 - 0.335}] [expr {$wy - 0.13}] [expr {$nx2 - 0.075}] [expr {$wy + 0.13}]
::layout::rect metal1 [expr {$nx2 - 0.35}] [expr {$wy - 0.2}] [expr {$nx2 - 0.06}] [expr {$wy + 0.2}]
::layout::rect metal2 $wx1 [expr {$wy - 0.2}] $wx2 $sy2
::layout::rect metal2 [expr {$sx2 - 0.4}] $sy1 $wx2 $sy2
::layout::rect via1 [expr {$sx2 - 0.33}] [expr {($sy1 + $sy2) / 2.0 - 0.13}] \
                    [expr {$sx2 - 0.07}] [expr {($sy1 + $sy2) / 2.0 + 0.13}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

foreach net {in out} index {1 2} {
    lassign [dict get $plan verticals $net] x y1 - y2
    set box [list [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2]
    ::layout::rect metal3 {*}$box
    ::layout::pin $net metal3 {*}$box $index
}
lassign [driver_pin sel] x1 y1 x2 y2
::layout::rect metal2 $x1 $y1 $x2 $y2
::layout::pin sel metal2 $x1 $y1 $x2 $y2 3
::layout::pin vdd metal2 $vx1 [expr {$vy - 0.2}] $vx2 $ry2 4
::layout::pin vss metal2 $wx1 [expr {$wy - 0.2}] $wx2 $sy2 5

::layout::finish mux_channel
}
