# ----------------------------------------------------------------------------
# rings.tcl    Guard ring segments and their tiling
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

namespace eval ::rings {
    variable step  0.5
    variable width 0.41
}

# ----------------------------------------------------------------------------
# Segment cells
# ----------------------------------------------------------------------------

# Kind p is a substrate tap and kind n an n-well tap. The n-well itself is
# drawn by the cell that tiles the ring, over the ring and all it holds.
proc ::rings::segment_cells {} {
    variable step
    variable width
    set here [cellname list self]
    foreach kind {p n} {
        set tap     [expr {$kind eq "p" ? "psd" : "nsd"}]
        set contact [expr {$kind eq "p" ? "psc" : "nsc"}]

        # straight segment along x
        ::layout::begin ${kind}tap_segment
        ::layout::rect $tap 0 0 $step $width
        ::layout::rect $contact 0.165 0.12 0.335 0.29
        ::layout::rect li 0 0.04 $step 0.37
        ::layout::rect mcon 0.165 0.12 0.335 0.29
        ::layout::rect metal1 0 0.06 $step 0.35
        ::layout::finish ${kind}tap_segment
    }
    if {$here ne ""} {
        load $here
    }
}

# ----------------------------------------------------------------------------
# Tiling
# ----------------------------------------------------------------------------

# Places a closed ring of kind p or n in the cell being edited, with its
# inner edge on or just outside the box (x1 y1 x2 y2). The inner box grows to
# whole segments. Returns the ring's inner and outer boxes.
proc ::rings::around {kind x1 y1 x2 y2} {
    variable step
    variable width
    set across [expr {int(ceil(($x2 - $x1) / $step - 1e-6))}]
    set up     [expr {int(ceil(($y2 - $y1) / $step - 1e-6))}]
    set x2 [expr {$x1 + $across * $step}]
    set y2 [expr {$y1 + $up * $step}]
    set segment ${kind}tap_segment

    # bottom and top runs
    for {set i 0} {$i < $across} {incr i} {
        set x [expr {$x1 + $i * $step}]
        Place $segment 0 $x [expr {$y1 - $width}]
        Place $segment 0 $x $y2
    }

    # left and right runs
    for {set i 0} {$i < $up} {incr i} {
        set y [expr {$y1 + $i * $step}]
        Place $segment 90 [expr {$x1 - $width}] $y
        Place $segment 90 $x2 $y
    }

    # Corners are painted into the cell being edited. Magic checks nwell.4
    # cell by cell, so the cell that draws the n-well needs tap contacts of
    # its own.
    foreach {x y} [list [expr {$x1 - $width}] [expr {$y1 - $width}] $x2 [expr {$y1 - $width}] \
                        [expr {$x1 - $width}] $y2 $x2 $y2] {
        Corner $kind $x $y
    }

    return [list [list $x1 $y1 $x2 $y2] \
        [list [expr {$x1 - $width}] [expr {$y1 - $width}] \
              [expr {$x2 + $width}] [expr {$y2 + $width}]]]
}

# Inner box grown evenly on both sides to whole segments, on the 5 nm grid
proc ::rings::fit {x1 y1 x2 y2} {
    variable step
    set box {}
    foreach {low high} [list $x1 $x2 $y1 $y2] {
        set count [expr {int(ceil(($high - $low) / $step - 1e-6))}]
        set extra [expr {($count * $step - ($high - $low)) / 2.0}]
        set low [expr {round(200 * ($low - $extra)) / 200.0}]
        lappend box $low [expr {$low + $count * $step}]
    }
    lassign $box x1 x2 y1 y2
    return [list $x1 $y1 $x2 $y2]
}

# A closed ring of kind p or n as a cell of its own, placed at the origin of
# the cell being edited, so that each ring can be named by its cell. Well is
# none, cover (an n-well over the ring and all it holds) or deep (a deep
# n-well under the ring and all it holds, with an n-well band over its edge
# that holds the ring). Returns the inner and outer boxes of the ring and the
# box of its well.
proc ::rings::cell {name kind inner {well none}} {
    set parent $::layout::current
    ::layout::begin $name
    lassign [around $kind {*}[fit {*}$inner]] inner outer
    lassign $inner ix1 iy1 ix2 iy2
    lassign $outer ox1 oy1 ox2 oy2
    switch -- $well {
        none {
            set box $outer
        }
        cover {
            set box [Grow $outer 0.18]
            ::layout::rect nwell {*}$box
        }
        deep {
            # The band reaches 0.4 um past the deep n-well's edge and 1.03 um
            # inside it, with the ring in its middle.
            set box [Grow $outer 0.51]
            set hole [Grow $inner -0.51]
            lassign $box bx1 by1 bx2 by2
            lassign $hole hx1 hy1 hx2 hy2
            ::layout::rect dnwell {*}[Grow $outer 0.11]
            ::layout::rect nwell $bx1 $by1 $bx2 $hy1
            ::layout::rect nwell $bx1 $hy2 $bx2 $by2
            ::layout::rect nwell $bx1 $hy1 $hx1 $hy2
            ::layout::rect nwell $hx2 $hy1 $bx2 $hy2
        }
        default {
            return -code error "ring well must be none, cover or deep, not '$well'"
        }
    }
    ::layout::finish $name
    load $parent
    set ::layout::current $parent
    box 0 0 0 0
    getcell $name child 0 0 parent 0 0
    return [list $inner $outer $box]
}

proc ::rings::Grow {box by} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

proc ::rings::Corner {kind x y} {
    variable width
    set tap     [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set far [expr {$width - 0.12}]
    ::layout::rect $tap $x $y [expr {$x + $width}] [expr {$y + $width}]
    ::layout::rect $contact [expr {$x + 0.12}] [expr {$y + 0.12}] [expr {$x + $far}] [expr {$y + $far}]
    ::layout::rect mcon [expr {$x + 0.12}] [expr {$y + 0.12}] [expr {$x + $far}] [expr {$y + $far}]

    # li and metal1 as a cross, meeting the segments on all four sides
    ::layout::rect li $x [expr {$y + 0.04}] [expr {$x + $width}] [expr {$y + 0.37}]
    ::layout::rect li [expr {$x + 0.04}] $y [expr {$x + 0.37}] [expr {$y + $width}]
    ::layout::rect metal1 $x [expr {$y + 0.06}] [expr {$x + $width}] [expr {$y + 0.35}]
    ::layout::rect metal1 [expr {$x + 0.06}] $y [expr {$x + 0.35}] [expr {$y + $width}]
}

proc ::rings::Place {cell orientation x y} {
    box [::layout::um $x] [::layout::um $y] [::layout::um $x] [::layout::um $y]
    if {$orientation == 0} {
        getcell $cell
    } else {
        getcell $cell $orientation
    }
}
