# ----------------------------------------------------------------------------
# tg_switch.tcl    Bulk-switched switch: rows, body switches and rings
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] rings.tcl]
package require ossamux::netlist

namespace eval ::tg {
    # diffusion of a row to the inner edge of its ring, at least
    variable ring_gap    0.3
    # poly pads and gate bars to the inner edge of a ring
    variable pad_gap     0.2
    # height of the in and out buses on metal2 over a row
    variable bus_height  1.1
    # p-tap ring to an n-well edge, and n-well to n-well
    variable tap_to_well 0.2
    variable well_space  1.27
    # deep n-well to an n-well on another net
    variable deep_space  4.5
    # metal3 wire width and pitch
    variable wire        0.4
    variable wire_pitch  0.8
}

# ----------------------------------------------------------------------------
# Finger rows
# ----------------------------------------------------------------------------

# Finger kinds and strip nets of a main row: edge fingers outside, the main
# fingers between, the first strip on out
proc ::tg::main_row {sizes type} {
    set edge [lrepeat [dict get $sizes edge_fingers] edge]
    set fingers [concat $edge [lrepeat [dict get $sizes bulk_${type}fet_fingers] main] $edge]
    return [list $fingers [ossamux::netlist::Nets $fingers]]
}

proc ::tg::dummy_row {sizes type} {
    set fingers [lrepeat [dict get $sizes bulk_${type}fet_dummy_fingers] dummy]
    return [list $fingers [ossamux::netlist::Nets $fingers]]
}

# Strip widths of a row as the netlist counts them: end strips of 0.285 um,
# inner strips of 0.28 um, and strips on in drawn 1 / ratio wider
proc ::tg::widths {nets ratio} {
    set last [expr {[llength $nets] - 1}]
    set widths {}
    set index 0
    foreach net $nets {
        set base [expr {$index == 0 || $index == $last ?
            $ossamux::netlist::end_strip : $ossamux::netlist::inner_strip}]
        set width [expr {$net eq "in" ? $base / $ratio : $base}]
        set snapped [expr {round($width * 200.0) / 200.0}]
        if {abs($snapped - $width) > 1e-9} {
            return -code error "a strip of [format %.4f $width] um at pfet_out_ratio $ratio is off the 5 nm grid"
        }
        lappend widths $snapped
        incr index
    }
    return $widths
}

# Draws a finger row with its diffusion from (x0, y0). Main and dummy
# gates join a poly bar above the row, strapped on metal1. Edge gates end
# in a pad below the row, from metal1 up to metal2, for a wire to their
# rail. Each net of buses gets a metal2 bus along the row: out low and in
# high. Returns the boxes of the diffusion, the bar strap, the buses and the
# edge pads, and the x of each strip's contact.
proc ::tg::row {type width length fingers nets widths buses x0 y0} {
    variable bus_height
    set diff    [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    set top [expr {$y0 + $width}]
    set last [expr {[llength $nets] - 1}]

    # strips and gates, left to right
    set strips {}
    set gates {}
    set x $x0
    set index 0
    foreach net $nets wide $widths {
        if {$index == 0} {
            set cx [expr {$x + 0.06 + 0.085}]
        } elseif {$index == $last} {
            set cx [expr {$x + $wide - 0.06 - 0.085}]
        } else {
            set cx [expr {$x + $wide / 2.0}]
        }
        lappend strips [list $cx $net]
        set x [expr {$x + $wide}]
        if {$index < $last} {
            lappend gates $x
            set x [expr {$x + $length}]
        }
        incr index
    }
    set x1 $x0
    set x2 $x
    ::layout::rect $diff $x1 $y0 $x2 $top

    # contacts, li and metal1 of each strip
    foreach strip $strips {
        set cx [lindex $strip 0]
        ::layout::rect $contact [expr {$cx - 0.085}] [expr {$y0 + 0.06}] [expr {$cx + 0.085}] [expr {$top - 0.06}]
        ::layout::rect li [expr {$cx - 0.085}] [expr {$y0 - 0.02}] [expr {$cx + 0.085}] [expr {$top + 0.02}]
        ::layout::rect mcon [expr {$cx - 0.085}] [expr {$y0 + 0.3}] [expr {$cx + 0.085}] [expr {$top - 0.3}]
        ::layout::rect metal1 [expr {$cx - 0.13}] [expr {$y0 + 0.2}] [expr {$cx + 0.13}] [expr {$top - 0.2}]
    }

    # buses on metal2 with a via column on each strip of their net
    set result [dict create diffusion [list $x1 $y0 $x2 $top] strips $strips]
    foreach net $buses {
        if {$net eq "out"} {
            set b1 [expr {$y0 + 0.5}]
        } else {
            set b1 [expr {$top - 0.5 - $bus_height}]
        }
        set b2 [expr {$b1 + $bus_height}]
        set first [lindex $strips 0 0]
        set final [lindex $strips end 0]
        ::layout::rect metal2 [expr {$first - 0.13}] $b1 [expr {$final + 0.13}] $b2
        dict set result bus $net [list [expr {$first - 0.13}] $b1 [expr {$final + 0.13}] $b2]
        foreach strip $strips {
            lassign $strip cx strip_net
            if {$strip_net eq $net} {
                ViaColumn $cx $b1 $b2
            }
        }
    }

    # gates
    set bar_bottom [expr {$top + 0.2}]
    set bar_top    [expr {$top + 0.53}]
    set pads {}
    set joined {}
    foreach finger $fingers x $gates {
        set gx2 [expr {$x + $length}]
        set cx [expr {($x + $gx2) / 2.0}]
        if {$finger eq "edge"} {
            ::layout::rect poly $x [expr {$y0 - 0.52}] $gx2 [expr {$top + 0.13}]
            lappend pads [EdgePad $cx $y0]
        } else {
            ::layout::rect poly $x [expr {$y0 - 0.13}] $gx2 $bar_bottom
            lappend joined $x
        }
    }
    dict set result pads $pads
    if {[llength $joined] > 0} {
        set bx1 [lindex $joined 0]
        set bx2 [expr {[lindex $joined end] + $length}]
        dict set result bar [Bar $bx1 $bx2 $bar_bottom]
    }
    return $result
}

# Via1 column on a strip's metal1, inside a bus
proc ::tg::ViaColumn {cx b1 b2} {
    for {set y [expr {$b1 + 0.06}]} {$y + 0.26 <= $b2 - 0.06 + 1e-9} {set y [expr {$y + 0.36}]} {
        ::layout::rect via1 [expr {$cx - 0.13}] $y [expr {$cx + 0.13}] [expr {$y + 0.26}]
    }
}

# Poly bar over gates from x1 to x2 at y, with its contact row and metal1
# strap; returns the strap
proc ::tg::Bar {x1 x2 y} {
    # a bar over one gate grows to hold its contact and the li area
    if {$x2 - $x1 < 0.43} {
        set cx [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$cx - 0.215}]
        set x2 [expr {$cx + 0.215}]
    }
    set c1 [expr {$y + 0.08}]
    set c2 [expr {$c1 + 0.17}]
    ::layout::rect poly $x1 $y $x2 [expr {$y + 0.33}]
    ::layout::rect pc [expr {$x1 + 0.05}] $c1 [expr {$x2 - 0.05}] $c2
    ::layout::rect li [expr {$x1 - 0.03}] $c1 [expr {$x2 + 0.03}] $c2
    ::layout::rect mcon [expr {$x1 + 0.05}] $c1 [expr {$x2 - 0.05}] $c2
    set strap [list [expr {$x1 - 0.03}] [expr {$c1 - 0.06}] [expr {$x2 + 0.03}] [expr {$c2 + 0.06}]]
    ::layout::rect metal1 {*}$strap
    return $strap
}

# Contact pad of an edge gate below the row at y0, up to a metal2 landing;
# returns the landing centre
proc ::tg::EdgePad {cx y0} {
    set y1 [expr {$y0 - 0.52}]
    set y2 [expr {$y0 - 0.19}]
    set cy [expr {($y1 + $y2) / 2.0}]
    ::layout::rect poly [expr {$cx - 0.135}] $y1 [expr {$cx + 0.135}] $y2
    ::layout::rect pc [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    ::layout::rect li [expr {$cx - 0.085}] $y1 [expr {$cx + 0.085}] $y2
    ::layout::rect mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    ::layout::rect metal1 [expr {$cx - 0.16}] $y1 [expr {$cx + 0.16}] $y2
    ::layout::rect via1 [expr {$cx - 0.13}] [expr {$cy - 0.13}] [expr {$cx + 0.13}] [expr {$cy + 0.13}]
    ::layout::rect metal2 [expr {$cx - 0.16}] $y1 [expr {$cx + 0.16}] $y2
    return [list $cx $cy]
}

# ----------------------------------------------------------------------------
# Body switches
# ----------------------------------------------------------------------------

# One finger with its diffusion from (x0, y0) and its gate pad above, at
# the height of a row's bar. Returns the x of the left and right strips, the
# gate pad centre and the diffusion.
proc ::tg::single {type width length x0 y0} {
    set diff    [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    set top [expr {$y0 + $width}]
    set gx1 [expr {$x0 + 0.285}]
    set gx2 [expr {$gx1 + $length}]
    set x2  [expr {$gx2 + 0.285}]
    ::layout::rect $diff $x0 $y0 $x2 $top

    set left  [expr {$x0 + 0.145}]
    set right [expr {$x2 - 0.145}]
    foreach cx [list $left $right] {
        ::layout::rect $contact [expr {$cx - 0.085}] [expr {$y0 + 0.06}] [expr {$cx + 0.085}] [expr {$top - 0.06}]
        ::layout::rect li [expr {$cx - 0.085}] [expr {$y0 - 0.02}] [expr {$cx + 0.085}] [expr {$top + 0.02}]
        ::layout::rect mcon [expr {$cx - 0.085}] [expr {$y0 + 0.3}] [expr {$cx + 0.085}] [expr {$top - 0.3}]
        ::layout::rect metal1 [expr {$cx - 0.13}] [expr {$y0 + 0.2}] [expr {$cx + 0.13}] [expr {$top - 0.2}]
    }

    # gate pad on the bar's band, clear of the strips' li
    set gx [expr {($gx1 + $gx2) / 2.0}]
    set p1 [expr {$top + 0.2}]
    set p2 [expr {$top + 0.53}]
    set cy [expr {($p1 + $p2) / 2.0}]
    ::layout::rect poly $gx1 [expr {$y0 - 0.13}] $gx2 $p1
    ::layout::rect poly [expr {$gx - 0.135}] $p1 [expr {$gx + 0.135}] $p2
    ::layout::rect pc [expr {$gx - 0.085}] [expr {$cy - 0.085}] [expr {$gx + 0.085}] [expr {$cy + 0.085}]
    ::layout::rect li [expr {$gx - 0.085}] $p1 [expr {$gx + 0.085}] $p2
    ::layout::rect mcon [expr {$gx - 0.085}] [expr {$cy - 0.085}] [expr {$gx + 0.085}] [expr {$cy + 0.085}]
    ::layout::rect metal1 [expr {$gx - 0.16}] [expr {$p1 + 0.005}] [expr {$gx + 0.16}] [expr {$p2 - 0.005}]
    return [dict create left $left right $right gate [list $gx $cy] \
        diffusion [list $x0 $y0 $x2 $top]]
}

# Metal1 from a strip to a ring run beside it, at the strip's middle
proc ::tg::ToRing {cx strip_y1 strip_y2 ring_x1 ring_x2} {
    set cy [expr {($strip_y1 + $strip_y2) / 2.0}]
    set x1 [expr {min($cx - 0.13, $ring_x1)}]
    set x2 [expr {max($cx + 0.13, $ring_x2)}]
    ::layout::rect metal1 $x1 [expr {$cy - 0.3}] $x2 [expr {$cy + 0.3}]
}

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

# A main row with its body tie on the left, from the row's diffusion at
# (x0, y0). Returns the row and the tie.
proc ::tg::main_block {sizes type x0 y0} {
    set l [dict get $sizes switch_l]
    set w [ossamux::sizes::finger $sizes bulk_${type}fet_w bulk_${type}fet_fingers]
    lassign [main_row $sizes $type] fingers nets
    set ratio [expr {$type eq "p" ? [dict get $sizes pfet_out_ratio] : 1.0}]
    set row [row $type $w $l $fingers $nets [widths $nets $ratio] {out in} $x0 $y0]

    # the tie ends level with the row's top, beside its in bus
    set tie_w [dict get $sizes body_${type}fet_w]
    set tie_l [dict get $sizes body_l]
    set tie_x [expr {$x0 - 0.3 - (0.57 + $tie_l)}]
    set tie [single $type $tie_w $tie_l $tie_x [expr {$y0 + $w - $tie_w}]]
    return [dict create row $row tie $tie]
}

# A dummy row with the rail tie on the left
proc ::tg::dummy_block {sizes type x0 y0} {
    set l [dict get $sizes switch_l]
    set w [ossamux::sizes::finger $sizes bulk_${type}fet_dummy_w bulk_${type}fet_dummy_fingers]
    lassign [dummy_row $sizes $type] fingers nets
    set row [row $type $w $l $fingers $nets [widths $nets 1.0] {out} $x0 $y0]
    set tie_w [dict get $sizes body_${type}fet_w]
    set tie_l [dict get $sizes body_l]
    set tie_x [expr {$x0 - 0.3 - (0.57 + $tie_l)}]
    set tie [single $type $tie_w $tie_l $tie_x [expr {$y0 + $w - $tie_w}]]
    return [dict create row $row tie $tie]
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

proc ::tg::Grow {box by} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

proc ::tg::Snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Box that a ring must clear: the block's paint, with the row's diffusion
# gap at the sides and the pad gap above and below
proc ::tg::Clear {block} {
    variable ring_gap
    variable pad_gap
    lassign $block x1 y1 x2 y2
    return [list [expr {$x1 - $ring_gap}] [expr {$y1 - $pad_gap}] \
                 [expr {$x2 + $ring_gap}] [expr {$y2 + $pad_gap}]]
}

# Lower edge of a ring's well (or of the ring) around a block drawn at y0,
# as ::rings::cell will draw it
proc ::tg::WellBottom {box grow} {
    lassign [::rings::fit {*}[Clear $box]] - y1
    return [expr {$y1 - 0.41 - $grow}]
}

# Metal3 drop from a track down to a landing, with via stacks at both ends
proc ::tg::Drop {x track_y land_y bottom} {
    variable wire
    ::layout::via_stack $x $track_y m3 m2
    ::layout::via_stack $x $land_y m3 $bottom
    ::layout::rect metal3 [expr {$x - $wire / 2}] [expr {$land_y - 0.2}] \
                          [expr {$x + $wire / 2}] [expr {$track_y + 0.2}]
    return [list $x [expr {$land_y - 0.2}] $x [expr {$track_y + 0.2}]]
}

# Metal3 verticals that run side by side must keep their pitch
proc ::tg::CheckVerticals {verticals} {
    variable wire_pitch
    set names [dict keys $verticals]
    foreach a $names {
        foreach b $names {
            if {[string compare $a $b] >= 0} {
                continue
            }
            lassign [dict get $verticals $a] ax ay1 - ay2
            lassign [dict get $verticals $b] bx by1 - by2
            if {$ay1 < $by2 && $by1 < $ay2 && abs($ax - $bx) < $wire_pitch - 1e-9} {
                return -code error "metal3 verticals $a and $b lie [format %.3f [expr {abs($ax - $bx)}]] um apart"
            }
        }
    }
}

# Draws tg_switch in the cell being edited and returns its plan: the track
# of each phase, the in and out verticals, the supply rings and the outline
proc ::tg::draw {sizes} {
    variable tap_to_well
    variable well_space
    variable deep_space
    variable wire_pitch

    # ------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------

    # nfet row at the origin, the pfet row centred over it
    set nbox [::layout::measure {main_block $sizes n 0 0}]
    set nrow [::layout::measure {
        lassign [main_row $sizes n] f nets
        row n [ossamux::sizes::finger $sizes bulk_nfet_w bulk_nfet_fingers] \
            [dict get $sizes switch_l] $f $nets [widths $nets 1.0] {} 0 0
    }]
    set prow [::layout::measure {
        lassign [main_row $sizes p] f nets
        row p [ossamux::sizes::finger $sizes bulk_pfet_w bulk_pfet_fingers] \
            [dict get $sizes switch_l] $f $nets [widths $nets [dict get $sizes pfet_out_ratio]] {} 0 0
    }]
    set px0 [Snap [expr {([lindex $nrow 2] - [lindex $prow 2]) / 2.0}]]

    # rings of the nfet: body, deep n-well, substrate
    set nbody_inner [::rings::fit {*}[Clear $nbox]]
    set nbody_outer [Grow $nbody_inner 0.41]
    set deep_inner  [::rings::fit {*}[Grow $nbody_outer [expr {$tap_to_well + 0.51}]]]
    set deep_outer  [Grow $deep_inner 0.41]
    set deep_edge   [Grow $deep_outer 0.11]
    set sub_inner   [::rings::fit {*}[Grow $deep_outer [expr {0.51 + $tap_to_well}]]]
    set sub_outer   [Grow $sub_inner 0.41]

    # The pfet's own n-well keeps the deep n-well spacing.
    set pbox0 [::layout::measure {main_block $sizes p $px0 0}]
    set py0 [Snap [expr {[lindex $deep_edge 3] + $deep_space - [WellBottom $pbox0 0.18] + 0.005}]]
    set pbox [::layout::measure {main_block $sizes p $px0 $py0}]
    set pwell [Grow [::rings::fit {*}[Clear $pbox]] [expr {0.41 + 0.18}]]

    # dummy blocks on the right, the nfet dummies beside the substrate ring
    set dn0 [::layout::measure {dummy_block $sizes n 0 0}]
    set dnx [Snap [expr {[lindex $sub_outer 2] + 0.3 - ([lindex [::rings::fit {*}[Clear $dn0]] 0] - 0.41)}]]
    set dp0 [::layout::measure {dummy_block $sizes p 0 $py0}]
    set dpx [Snap [expr {[lindex $pwell 2] + $well_space - ([lindex [::rings::fit {*}[Clear $dp0]] 0] - 0.41 - 0.18)}]]

    # The rail ties' drops pass each other, so the pfet's lies one pitch
    # right of the nfet's at least.
    set ngate [expr {$dnx + [lindex [dict get [::tg::TieGate $sizes n] gate] 0]}]
    set pgate [expr {$dpx + [lindex [dict get [::tg::TieGate $sizes p] gate] 0]}]
    if {$pgate < $ngate + $wire_pitch} {
        set dpx [Snap [expr {$dpx + $ngate + $wire_pitch - $pgate}]]
    }

    # ------------------------------------------------------------------
    # Devices and rings
    # ------------------------------------------------------------------

    set nmain  [main_block $sizes n 0 0]
    set pmain  [main_block $sizes p $px0 $py0]
    set ndummy [dummy_block $sizes n $dnx 0]
    set pdummy [dummy_block $sizes p $dpx $py0]

    lassign [::rings::cell ring_nbody p $nbody_inner] nbody_inner nbody_outer
    lassign [::rings::cell ring_deep n $deep_inner deep] deep_inner deep_outer deep_band
    lassign [::rings::cell ring_substrate p $sub_inner] sub_inner sub_outer
    lassign [::rings::cell ring_pbody n [Clear $pbox] cover] pbody_inner pbody_outer pwell
    lassign [::rings::cell ring_ndummy p [Clear [::layout::measure {dummy_block $sizes n $dnx 0}]]] \
        ndummy_inner ndummy_outer
    lassign [::rings::cell ring_pdummy n [Clear [::layout::measure {dummy_block $sizes p $dpx $py0}]] cover] \
        pdummy_inner pdummy_outer pdwell

    # ------------------------------------------------------------------
    # Ties to their rings, in and out
    # ------------------------------------------------------------------

    foreach block [list $nmain $pmain $ndummy $pdummy] inner [list $nbody_inner $pbody_inner $ndummy_inner $pdummy_inner] {
        set tie [dict get $block tie]
        lassign [dict get $tie diffusion] - ty1 - ty2
        set rx1 [expr {[lindex $inner 0] - 0.41}]
        ToRing [dict get $tie left] [expr {$ty1 + 0.2}] [expr {$ty2 - 0.2}] $rx1 [lindex $inner 0]
    }

    # each body tie's in strip on its row's in bus
    set verticals [dict create]
    foreach block [list $nmain $pmain] {
        lassign [dict get $block row bus in] bx1 by1 bx2 by2
        set right [dict get $block tie right]
        ::layout::rect metal2 [expr {$right - 0.13}] $by1 $bx1 $by2
        ViaColumn $right $by1 $by2
    }

    # in and out verticals on metal3, and the out buses on to the dummies
    set xin  [Snap [expr {[lindex $nrow 0] + 0.6}]]
    set xout [Snap [expr {[lindex $nrow 2] - 0.6}]]
    foreach net {in out} x [list $xin $xout] {
        lassign [dict get $nmain row bus $net] - ny1 - ny2
        lassign [dict get $pmain row bus $net] - py1 - py2
        set ncy [expr {($ny1 + $ny2) / 2.0}]
        set pcy [expr {($py1 + $py2) / 2.0}]
        ::layout::via_stack $x $ncy m3 m2
        ::layout::via_stack $x $pcy m3 m2
        ::layout::rect metal3 [expr {$x - 0.2}] [expr {$ncy - 0.2}] [expr {$x + 0.2}] [expr {$pcy + 0.2}]
        dict set verticals $net [list $x [expr {$ncy - 0.2}] $x [expr {$pcy + 0.2}]]
        ::layout::pin $net metal3 [expr {$x - 0.2}] [expr {$ncy - 0.2}] [expr {$x + 0.2}] [expr {$pcy + 0.2}] \
            [expr {$net eq "in" ? 1 : 2}]
    }
    foreach main [list $nmain $pmain] dummy [list $ndummy $pdummy] {
        lassign [dict get $main row bus out] - by1 bx2 by2
        lassign [dict get $dummy row bus out] dx1 - - -
        ::layout::rect metal2 $bx2 $by1 $dx1 $by2
    }

    # ------------------------------------------------------------------
    # Bodies to the rail ties
    # ------------------------------------------------------------------

    foreach main [list $nmain $pmain] dummy [list $ndummy $pdummy] inner [list $nbody_inner $pbody_inner] \
            net {nbody pbody} {
        set tie [dict get $dummy tie]
        lassign [dict get $tie diffusion] - ty1 - ty2
        set cy [Snap [expr {($ty1 + $ty2) / 2.0}]]
        set rx [lindex $inner 2]
        set right [dict get $tie right]
        ::layout::rect metal2 [expr {$rx + 0.045}] [expr {$cy - 0.2}] [expr {$right + 0.13}] [expr {$cy + 0.2}]
        ::layout::rect via1 [expr {$rx + 0.075}] [expr {$cy - 0.13}] [expr {$rx + 0.335}] [expr {$cy + 0.13}]
        ::layout::rect via1 [expr {$right - 0.13}] [expr {$cy - 0.13}] [expr {$right + 0.13}] [expr {$cy + 0.13}]
        ::layout::rect metal1 [expr {$rx + 0.06}] [expr {$cy - 0.2}] [expr {$rx + 0.35}] [expr {$cy + 0.2}]
        ::layout::tag $net metal1 [expr {$rx + 0.06}] [expr {$cy - 0.2}] [expr {$rx + 0.35}] [expr {$cy + 0.2}]
    }

    # ------------------------------------------------------------------
    # Edge gates and supplies
    # ------------------------------------------------------------------

    # nfet edge gates down to the substrate ring
    set rail_y [expr {[lindex $sub_outer 1] + 0.205}]
    foreach pad [dict get $nmain row pads] {
        lassign $pad cx cy
        ::layout::rect metal2 [expr {$cx - 0.16}] [expr {$rail_y - 0.2}] [expr {$cx + 0.16}] $cy
        ::layout::rect via1 [expr {$cx - 0.13}] [expr {$rail_y - 0.13}] [expr {$cx + 0.13}] [expr {$rail_y + 0.13}]
    }

    # pfet edge gates onto a vdd bus across the gap, which joins the deep
    # n-well ring below and the pfet dummies' ring on the right
    set deep_y [expr {[lindex $deep_outer 3] - 0.205}]
    set bus_y  [Snap [expr {([lindex $sub_outer 3] + [lindex $pwell 1]) / 2.0}]]
    set xs {}
    foreach pad [dict get $pmain row pads] {
        lassign $pad cx cy
        ::layout::rect metal2 [expr {$cx - 0.16}] [expr {$bus_y - 0.2}] [expr {$cx + 0.16}] $cy
        lappend xs $cx
    }
    set xd [lindex $xs 0]
    set xd [expr {max($xd, [lindex $deep_outer 0] + 0.5)}]
    set xd [expr {min($xd, [lindex $deep_outer 2] - 0.5)}]
    ::layout::rect metal2 [expr {$xd - 0.16}] [expr {$deep_y - 0.2}] [expr {$xd + 0.16}] $bus_y
    ::layout::rect via1 [expr {$xd - 0.13}] [expr {$deep_y - 0.13}] [expr {$xd + 0.13}] [expr {$deep_y + 0.13}]
    set vx [expr {[lindex $pdummy_outer 0] + 0.8}]
    set dy [expr {[lindex $pdummy_outer 1] + 0.205}]
    set bx1 [expr {min([tcl::mathfunc::min {*}$xs], $xd) - 0.16}]
    ::layout::rect metal2 $bx1 [expr {$bus_y - 0.2}] [expr {$vx + 0.16}] [expr {$bus_y + 0.2}]
    ::layout::rect metal2 [expr {$vx - 0.16}] [expr {$bus_y - 0.2}] [expr {$vx + 0.16}] [expr {$dy + 0.2}]
    ::layout::rect via1 [expr {$vx - 0.13}] [expr {$dy - 0.13}] [expr {$vx + 0.13}] [expr {$dy + 0.13}]

    # vss rings joined on metal1
    set join_y [Snap [expr {[lindex $ndummy_inner 1] + 0.5}]]
    ::layout::rect metal1 [expr {[lindex $sub_outer 2] - 0.35}] [expr {$join_y - 0.2}] \
                          [expr {[lindex $ndummy_outer 0] + 0.35}] [expr {$join_y + 0.2}]

    # ports of the rails on their rings
    set vss_box [list [expr {[lindex $sub_outer 0] + 0.06}] [expr {[lindex $sub_inner 1] + 0.5}] \
                      [expr {[lindex $sub_outer 0] + 0.35}] [expr {[lindex $sub_inner 1] + 1.5}]]
    set vdd_box [list [expr {[lindex $deep_outer 0] + 0.06}] [expr {[lindex $deep_inner 1] + 0.5}] \
                      [expr {[lindex $deep_outer 0] + 0.35}] [expr {[lindex $deep_inner 1] + 1.5}]]
    ::layout::rect metal1 {*}$vdd_box
    ::layout::rect metal1 {*}$vss_box

    # ------------------------------------------------------------------
    # Phase tracks and drops
    # ------------------------------------------------------------------

    set outline [list [expr {min([lindex $sub_outer 0], [lindex $pwell 0])}] [lindex $sub_outer 1] \
        [expr {max([lindex $ndummy_outer 2], [lindex $pdwell 2])}] \
        [expr {max([lindex $pwell 3], [lindex $pdwell 3])}]]
    set base [expr {[lindex $outline 3] + 0.6}]
    set tracks [dict create]
    set index 0
    foreach net {ben_b en_b en ben} {
        set y [expr {$base + $index * $wire_pitch}]
        dict set tracks $net $y
        ::layout::rect metal2 [lindex $outline 0] [expr {$y - 0.2}] [lindex $outline 2] [expr {$y + 0.2}]
        incr index
    }

    # Each drop takes the free place nearest its choice inside its bar.
    set landings [dict create]
    dict lappend landings ben   [dict get $nmain tie gate] [dict get $pdummy tie gate]
    dict lappend landings ben_b [dict get $pmain tie gate] [dict get $ndummy tie gate]
    set taken [list $xin $xout]
    foreach point [concat [dict get $landings ben] [dict get $landings ben_b]] {
        lappend taken [lindex $point 0]
    }
    set nbar [dict get $nmain row bar]
    set pbar [dict get $pmain row bar]
    set middle [expr {([lindex $nbar 0] + [lindex $nbar 2]) / 2.0}]
    set spread [expr {max($wire_pitch, ($xout - $xin) / 6.0)}]
    set x [Free [expr {$middle - $spread / 2.0}] $nbar $taken]
    dict lappend landings en [list $x [Middle $nbar] m1]
    lappend taken $x
    set x [Free [expr {$middle + $spread / 2.0}] $pbar $taken]
    dict lappend landings en_b [list $x [Middle $pbar] m1]
    lappend taken $x
    set dnbar [dict get $ndummy row bar]
    set dpbar [dict get $pdummy row bar]
    set x [Free [lindex $dnbar 2] $dnbar $taken]
    dict lappend landings en_b [list $x [Middle $dnbar] m1]
    lappend taken $x
    set x [Free [lindex $dpbar 0] $dpbar $taken]
    dict lappend landings en [list $x [Middle $dpbar] m1]

    dict for {net points} $landings {
        set count 0
        foreach point $points {
            lassign $point x y bottom
            if {$bottom eq ""} {
                set bottom m1
            }
            dict set verticals ${net}_[incr count] [Drop $x [dict get $tracks $net] $y $bottom]
        }
    }
    CheckVerticals $verticals

    set index 3
    foreach net {en en_b ben ben_b} {
        set y [dict get $tracks $net]
        ::layout::pin $net metal2 [lindex $outline 0] [expr {$y - 0.2}] \
            [expr {[lindex $outline 0] + 0.6}] [expr {$y + 0.2}] $index
        incr index
    }
    ::layout::pin vdd metal1 {*}$vdd_box 7
    ::layout::pin vss metal1 {*}$vss_box 8

    set top [expr {$base + 3 * $wire_pitch + 0.2}]
    return [dict create tracks $tracks verticals $verticals \
        outline [lreplace $outline 3 3 $top] \
        deep_outer $deep_outer sub_outer $sub_outer ndummy_outer $ndummy_outer \
        pdummy_outer $pdummy_outer pwell $pwell pdwell $pdwell deep_band $deep_band \
        nrow $nrow]
}

# The place nearest want inside a strap, 0.3 um from its ends, that lies a
# wire pitch from every place taken
proc ::tg::Free {want strap taken} {
    variable wire_pitch
    set low  [expr {[lindex $strap 0] + 0.3}]
    set high [expr {[lindex $strap 2] - 0.3}]
    for {set step 0} {$step < 2000} {incr step} {
        set shift [expr {($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.05}]
        set x [Snap [expr {$want + $shift}]]
        if {$x < $low || $x > $high} {
            continue
        }
        set clear 1
        foreach other $taken {
            if {abs($x - $other) < $wire_pitch - 1e-9} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return $x
        }
    }
    return -code error "no free place for a drop on the strap from [lindex $strap 0] to [lindex $strap 2]"
}

proc ::tg::Middle {strap} {
    return [expr {([lindex $strap 1] + [lindex $strap 3]) / 2.0}]
}

# The rail tie of a dummy block drawn at the origin
proc ::tg::TieGate {sizes type} {
    set tie {}
    ::layout::measure {set tie [dict get [dummy_block $sizes $type 0 0] tie]}
    return $tie
}

# ----------------------------------------------------------------------------
# Isolated nfet
# ----------------------------------------------------------------------------

# One main nfet finger in its isolated p-well, with the body, deep n-well
# and substrate rings of the switch, drawn in the cell being edited. Ports
# d, g, s and b are the finger's drain, gate, source and body.
proc ::tg::iso_nfet {sizes} {
    variable tap_to_well
    set l [dict get $sizes switch_l]
    set w [ossamux::sizes::finger $sizes bulk_nfet_w bulk_nfet_fingers]
    set nets {in out}
    set row [row n $w $l {main} $nets [widths $nets 1.0] {} 0 0]
    set box [::layout::measure {row n $w $l {main} $nets [widths $nets 1.0] {} 0 0}]

    lassign [::rings::cell iso_ring_body p [Clear $box]] body_inner body_outer
    lassign [::rings::cell iso_ring_deep n [Grow $body_outer [expr {$tap_to_well + 0.51}]] deep] \
        deep_inner deep_outer
    lassign [::rings::cell iso_ring_substrate p [Grow $deep_outer [expr {0.51 + $tap_to_well}]]] \
        sub_inner sub_outer

    # drain, source and gate on metal1, body and rails on their rings
    lassign [dict get $row strips] drain source
    lassign [dict get $row diffusion] - y1 - y2
    set index 0
    foreach strip [list $drain $source] name {d s} {
        set cx [lindex $strip 0]
        ::layout::pin $name metal1 [expr {$cx - 0.13}] [expr {$y1 + 0.2}] [expr {$cx + 0.13}] [expr {$y2 - 0.2}] [incr index]
    }
    ::layout::pin g metal1 {*}[dict get $row bar] [incr index]
    foreach name {b vdd vss} outer [list $body_outer $deep_outer $sub_outer] {
        lassign $outer x1 y1
        set box [list [expr {$x1 + 0.06}] [expr {$y1 + 1.0}] [expr {$x1 + 0.35}] [expr {$y1 + 2.0}]]
        ::layout::rect metal1 {*}$box
        ::layout::pin $name metal1 {*}$box [incr index]
    }
}
