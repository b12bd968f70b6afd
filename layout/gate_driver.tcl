# ----------------------------------------------------------------------------
# gate_driver.tcl    Layout of the bulk-switched gate driver
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::gate_driver {
    variable sizes

    # Fixed geometry (um)
    variable margin     0.30
    variable rail       0.48
    variable tap_low    0.18
    variable tap_high   0.47
    variable diff_space 0.27
    variable endcap     0.13
    variable middle     1.00
    variable pad        0.165
    variable via_half   0.13
    variable pin_half   0.30
    variable tap_reach  14.915

    # Filled in by Plan
    variable length
    variable n_top
    variable p_bottom
    variable height
    variable width
    variable low_band
    variable high_band
    variable pin_band
}

proc ::gate_driver::Snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# ----------------------------------------------------------------------------
# Rows and bands
# ----------------------------------------------------------------------------

proc ::gate_driver::Finger {stage side} {
    variable sizes
    return [ossamux::sizes::finger $sizes ${stage}_w$side ${stage}_fingers]
}

proc ::gate_driver::Plan {} {
    variable sizes
    variable length
    variable n_top
    variable p_bottom
    variable height
    variable tap_high
    variable diff_space
    variable middle
    variable tap_reach
    variable low_band
    variable high_band
    variable pin_band

    # read inside the run, so that a bad sizes file fails Magic's exit status
    set sizes [ossamux::sizes::load $::layout::sizes_file]
    if {[dict get $sizes pass_fingers] != 1} {
        return -code error "gate_driver layout draws a pass gate of one finger, sizes ask for [dict get $sizes pass_fingers]"
    }
    if {[dict get $sizes body_release_offset] != 1} {
        return -code error "gate_driver layout draws the body phases from the opposite gate phases (body_release_offset 1), sizes ask for [dict get $sizes body_release_offset]"
    }
    set length [dict get $sizes driver_l]

    # Each row is tied by the tap along its rail alone, so the far edge of
    # every finger must lie within 15 um of the tap's contact centres.
    set longest [expr {$tap_reach - 0.06 - $diff_space}]
    set widest_n 0
    set widest_p 0
    foreach stage {first pass mid out body} {
        foreach side {n p} {
            set finger [Finger $stage $side]
            if {$finger > $longest + 1e-9} {
                return -code error "gate_driver layout ties each row by its rail tap alone, which reaches fingers of up to [format %.3f $longest] um, sizes ask for $finger um fingers in ${stage}_w$side"
            }
            set widest_$side [expr {max([set widest_$side], $finger)}]
        }
    }

    # rows aligned on the middle band
    set n_top    [Snap [expr {$tap_high + $diff_space + $widest_n}]]
    set p_bottom [Snap [expr {$n_top + $middle}]]
    set height   [Snap [expr {$p_bottom + $widest_p + $diff_space + $tap_high}]]

    # gate and sel bands
    set low_band  [Snap [expr {$n_top + 0.285}]]
    set high_band [Snap [expr {$low_band + 0.38}]]

    # phase pins on the drain straps of the output and body stages, in the
    # p row where both straps run
    set pin_band [Snap [expr {$p_bottom + min([Finger out p], [Finger body p]) / 2.0}]]
}

# ----------------------------------------------------------------------------
# Column grid of one device
# ----------------------------------------------------------------------------

# Contact and gate left edges
proc ::gate_driver::Columns {left count} {
    variable length
    set step [expr {0.17 + 2 * 0.055 + $length}]
    set contacts {}
    set gates {}
    for {set k 0} {$k <= $count} {incr k} {
        set x [Snap [expr {$left + 0.06 + $k * $step}]]
        lappend contacts $x
        if {$k < $count} {
            lappend gates [Snap [expr {$x + 0.17 + 0.055}]]
        }
    }
    set right [Snap [expr {[lindex $contacts end] + 0.17 + 0.06}]]
    return [dict create contacts $contacts gates $gates right $right]
}

proc ::gate_driver::GateCentre {gate_left} {
    variable length
    return [Snap [expr {$gate_left + $length / 2.0}]]
}

# ----------------------------------------------------------------------------
# Drawing pieces
# ----------------------------------------------------------------------------

# Diffusion contact column
proc ::gate_driver::DiffContacts {type x y1 y2} {
    ::layout::rect locali $x [expr {$y1 - 0.02}] [expr {$x + 0.17}] [expr {$y2 + 0.02}]
    ::layout::rect $type $x [expr {$y1 + 0.06}] [expr {$x + 0.17}] [expr {$y2 - 0.06}]
    ::layout::rect mcon $x [expr {$y1 + 0.06}] [expr {$x + 0.17}] [expr {$y2 - 0.06}]
}

proc ::gate_driver::Strap {x y1 y2} {
    ::layout::rect metal1 [expr {$x - 0.03}] $y1 [expr {$x + 0.2}] $y2
}

# Poly contact and li pad
proc ::gate_driver::PolyContact {x y} {
    variable pad
    ::layout::rect poly [expr {$x - $pad}] [expr {$y - 0.135}] [expr {$x + $pad}] [expr {$y + 0.135}]
    ::layout::rect locali [expr {$x - $pad}] [expr {$y - 0.085}] [expr {$x + $pad}] [expr {$y + 0.085}]
    ::layout::rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# li to metal1 landing
proc ::gate_driver::Landing {x y} {
    ::layout::rect locali $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    ::layout::rect mcon $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    ::layout::rect metal1 [expr {$x - 0.06}] [expr {$y - 0.115}] [expr {$x + 0.23}] [expr {$y + 0.115}]
}

# Metal1 bar between columns
proc ::gate_driver::Bar {x1 x2 y} {
    set a [expr {min($x1, $x2)}]
    set b [expr {max($x1, $x2)}]
    ::layout::rect metal1 [expr {$a - 0.03}] [expr {$y - 0.115}] [expr {$b + 0.2}] [expr {$y + 0.115}]
}

# Pin square over via1 on a strap
proc ::gate_driver::PinVia {x y} {
    variable via_half
    variable pin_half
    set centre [expr {$x + 0.085}]
    ::layout::rect metal1 [expr {$centre - $via_half - 0.03}] [expr {$y - $via_half}] \
                          [expr {$centre + $via_half + 0.03}] [expr {$y + $via_half}]
    ::layout::rect metal2 [expr {$centre - $pin_half}] [expr {$y - $pin_half}] \
                          [expr {$centre + $pin_half}] [expr {$y + $pin_half}]
    ::layout::rect via1 [expr {$centre - $via_half}] [expr {$y - $via_half}] \
                        [expr {$centre + $via_half}] [expr {$y + $via_half}]
    return [list [expr {$centre - $pin_half}] [expr {$y - $pin_half}] \
                 [expr {$centre + $pin_half}] [expr {$y + $pin_half}]]
}

# ----------------------------------------------------------------------------
# Inverter
# ----------------------------------------------------------------------------

# Sources at even places from the input side
proc ::gate_driver::Inverter {stage left side band} {
    variable sizes
    variable length
    variable n_top
    variable p_bottom
    variable height
    variable endcap
    variable pad

    set count [dict get $sizes ${stage}_fingers]
    set wn [Finger $stage n]
    set wp [Finger $stage p]
    set grid [Columns $left $count]
    set contacts [dict get $grid contacts]
    set right [dict get $grid right]
    set p_top [expr {$p_bottom + $wp}]

    # diffusion and fingers
    ::layout::rect ndiff $left [expr {$n_top - $wn}] $right $n_top
    ::layout::rect pdiff $left $p_bottom $right $p_top
    foreach gate [dict get $grid gates] {
        ::layout::rect poly $gate [expr {$n_top - $wn - $endcap}] [expr {$gate + $length}] [expr {$p_top + $endcap}]
    }

    # sources to the rails, drains joined across the middle
    set drains {}
    for {set k 0} {$k <= $count} {incr k} {
        set x [lindex $contacts $k]
        set place [expr {$side eq "left" ? $k : $count - $k}]
        DiffContacts ndiffc $x [expr {$n_top - $wn}] $n_top
        DiffContacts pdiffc $x $p_bottom $p_top
        if {$place % 2 == 0} {
            Strap $x 0 $n_top
            Strap $x $p_bottom $height
        } else {
            Strap $x [expr {$n_top - $wn}] $p_top
            lappend drains $x
        }
    }

    # gate bar and its landing on the input source column
    set centres {}
    foreach gate [dict get $grid gates] {
        lappend centres [GateCentre $gate]
    }
    set input [expr {$side eq "left" ? [lindex $contacts 0] : [lindex $contacts end]}]
    set first [lindex $centres 0]
    set last [lindex $centres end]
    ::layout::rect poly [expr {$first - $pad}] [expr {$band - 0.135}] [expr {$last + $pad}] [expr {$band + 0.135}]
    foreach centre $centres {
        PolyContact $centre $band
    }
    ::layout::rect locali [expr {min($first - $pad, $input)}] [expr {$band - 0.085}] \
                          [expr {max($last + $pad, $input + 0.17)}] [expr {$band + 0.085}]
    Landing $input $band

    # drain nearest the input first
    if {$side eq "right"} {
        set drains [lreverse $drains]
    }
    return [dict create left $left right $right input $input drains $drains]
}

# ----------------------------------------------------------------------------
# Pass gate
# ----------------------------------------------------------------------------

# The n and p halves are staggered so that each gate ties to its rail by an li
# strap through the gap left in the other row; drawn in line, the two ties
# would have to cross.
proc ::gate_driver::PassGate {left} {
    variable length
    variable n_top
    variable p_bottom
    variable height
    variable endcap
    variable diff_space
    variable tap_high
    variable low_band
    variable high_band

    set wn [Finger pass n]
    set wp [Finger pass p]
    set p_top [expr {$p_bottom + $wp}]

    # n half, gate to vdd
    set n_grid [Columns $left 1]
    lassign [dict get $n_grid contacts] n_sel n_pass
    set n_gate [lindex [dict get $n_grid gates] 0]
    set n_centre [GateCentre $n_gate]
    ::layout::rect ndiff $left [expr {$n_top - $wn}] [dict get $n_grid right] $n_top
    set n_tie $low_band
    ::layout::rect poly $n_gate [expr {$n_top - $wn - $endcap}] [expr {$n_gate + $length}] $n_tie
    DiffContacts ndiffc $n_sel [expr {$n_top - $wn}] $n_top
    DiffContacts ndiffc $n_pass [expr {$n_top - $wn}] $n_top
    PolyContact $n_centre $n_tie
    ::layout::rect locali [expr {$n_centre - 0.085}] $n_tie [expr {$n_centre + 0.085}] [expr {$height - $tap_high + 0.03}]

    # p half, gate to vss
    set centre_offset [expr {0.06 + 0.17 + 0.055 + $length / 2.0}]
    set p_left [Snap [expr {max($n_centre + 0.085 + 0.17 - 0.06,
        $n_pass + 0.17 + 0.17 + 0.085 - $centre_offset)}]]
    set p_grid [Columns $p_left 1]
    lassign [dict get $p_grid contacts] p_sel p_pass
    set p_gate [lindex [dict get $p_grid gates] 0]
    set p_centre [GateCentre $p_gate]
    ::layout::rect pdiff $p_left $p_bottom [dict get $p_grid right] $p_top
    set p_tie [Snap [expr {$p_bottom - 0.235 - 0.085}]]
    ::layout::rect poly $p_gate $p_tie [expr {$p_gate + $length}] [expr {$p_top + $endcap}]
    DiffContacts pdiffc $p_sel $p_bottom $p_top
    DiffContacts pdiffc $p_pass $p_bottom $p_top
    PolyContact $p_centre $p_tie
    ::layout::rect locali [expr {$p_centre - 0.085}] [expr {$tap_high - 0.03}] [expr {$p_centre + 0.085}] $p_tie

    # sel on the high band, pass node on the low band
    Strap $n_sel [expr {$n_top - $wn}] [expr {$high_band + 0.115}]
    Strap $p_sel [expr {$high_band - 0.115}] $p_top
    Strap $n_pass [expr {$n_top - $wn}] [expr {$low_band + 0.115}]
    Strap $p_pass [expr {$low_band - 0.115}] $p_top

    set n_right [dict get $n_grid right]
    set p_right [dict get $p_grid right]
    set next [Snap [expr {max($n_right + $diff_space, $p_right + $diff_space,
        $p_centre + 0.085 + 0.17 - 0.06)}]]
    return [dict create n_sel $n_sel p_sel $p_sel n_pass $n_pass p_pass $p_pass next $next]
}

# ----------------------------------------------------------------------------
# Taps and rails
# ----------------------------------------------------------------------------

proc ::gate_driver::Rails {} {
    variable width
    variable height
    variable rail
    variable tap_low
    variable tap_high

    set x1 0.18
    set x2 [expr {$width - 0.18}]
    foreach {tap contact y1 y2} [list \
        psubdiff psubdiffcont $tap_low $tap_high \
        nsubdiff nsubdiffcont [expr {$height - $tap_high}] [expr {$height - $tap_low}]] {
        ::layout::rect $tap $x1 $y1 $x2 $y2
        ::layout::rect locali [expr {$x1 + 0.04}] [expr {$y1 + 0.03}] [expr {$x2 - 0.04}] [expr {$y2 - 0.03}]
        ::layout::rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.06}] [expr {$x2 - 0.12}] [expr {$y2 - 0.06}]
        ::layout::rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.06}] [expr {$x2 - 0.12}] [expr {$y2 - 0.06}]
    }
    ::layout::rect metal1 0 0 $width $rail
    ::layout::rect metal1 0 [expr {$height - $rail}] $width $height
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

proc ::gate_driver::Draw {} {
    variable margin
    variable diff_space
    variable p_bottom
    variable height
    variable width
    variable rail
    variable low_band
    variable high_band
    variable pin_band

    Plan
    ::layout::begin gate_driver

    # ben and the en_b path, inputs from the right
    set ben [Inverter body $margin right $low_band]
    set en_b_out [Inverter out [expr {[dict get $ben right] + $diff_space}] right $low_band]
    set en_b_mid [Inverter mid [expr {[dict get $en_b_out right] + $diff_space}] right $low_band]
    set first [Inverter first [expr {[dict get $en_b_mid right] + $diff_space}] right $high_band]

    # en path and ben_b, inputs from the left
    set pass [PassGate [expr {[dict get $first right] + $diff_space}]]
    set en_mid [Inverter mid [dict get $pass next] left $low_band]
    set en_out [Inverter out [expr {[dict get $en_mid right] + $diff_space}] left $low_band]
    set ben_b [Inverter body [expr {[dict get $en_out right] + $diff_space}] left $low_band]
    set width [Snap [expr {[dict get $ben_b right] + $margin}]]

    # wells, taps and rails
    ::layout::rect nwell 0 [expr {$p_bottom - 0.30}] $width $height
    Rails

    # stage to stage, each output bar running on to its body stage
    Bar [lindex [dict get $first drains] 0] [dict get $en_b_mid input] $low_band
    Bar [lindex [dict get $en_b_mid drains] 0] [dict get $en_b_out input] $low_band
    Bar [lindex [dict get $en_b_out drains] 0] [lindex [dict get $en_b_out drains] end] $low_band
    Bar [lindex [dict get $en_b_out drains] end] [dict get $ben input] $low_band
    Bar [lindex [dict get $ben drains] 0] [lindex [dict get $ben drains] end] $low_band
    Bar [dict get $first input] [dict get $pass p_sel] $high_band
    Bar [dict get $pass n_pass] [dict get $en_mid input] $low_band
    Bar [lindex [dict get $en_mid drains] 0] [dict get $en_out input] $low_band
    Bar [lindex [dict get $en_out drains] 0] [lindex [dict get $en_out drains] end] $low_band
    Bar [lindex [dict get $en_out drains] end] [dict get $ben_b input] $low_band
    Bar [lindex [dict get $ben_b drains] 0] [lindex [dict get $ben_b drains] end] $low_band

    # Phase pins sit on the outermost drain strap of each stage inside the p
    # row, where the neighbouring straps are a full pitch away whatever the
    # finger count.
    set boxes [dict create]
    dict set boxes sel [PinVia [dict get $pass n_sel] $high_band]
    foreach name {en en_b ben ben_b} stage [list $en_out $en_b_out $ben $ben_b] {
        dict set boxes $name [PinVia [lindex [dict get $stage drains] end] $pin_band]
    }
    Symmetric $boxes

    # Drawn with en_b on the left, then mirrored so that each phase pin lies
    # on the side of its vertical in the switch below.
    Mirror
    dict for {name box} $boxes {
        lassign $box x1 y1 x2 y2
        dict set boxes $name [list [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2]
    }
    dict set boxes vdd  [list 0 [expr {$height - $rail}] $width $height]
    dict set boxes vss  [list 0 0 $width $rail]
    set index 0
    foreach name {sel en en_b ben ben_b vdd vss} {
        set layer [expr {$name in {vdd vss} ? "metal1" : "metal2"}]
        ::layout::pin $name $layer {*}[dict get $boxes $name] [incr index]
        dict set boxes $name [linsert [dict get $boxes $name] 0 $layer]
    }
    return $boxes
}

# The channel brings a metal3 vertical from the switch up to each phase pin
# and expects each pair of phases symmetric about the middle of the cell.
proc ::gate_driver::Symmetric {boxes} {
    variable width
    foreach {one other} {en en_b ben ben_b} {
        lassign [dict get $boxes $one] a1 - a2 -
        lassign [dict get $boxes $other] b1 - b2 -
        if {abs($a1 + $a2 + $b1 + $b2 - 2.0 * $width) > 0.001} {
            return -code error "gate_driver pins $one and $other lie off symmetry about the middle of the cell"
        }
    }
}

# Left-right flip of everything drawn, about the middle of the cell
proc ::gate_driver::Mirror {} {
    variable width
    variable height
    box 0 0 [::layout::um $width] [::layout::um $height]
    select area
    sideways
    select clear
}

# ----------------------------------------------------------------------------
# Pin file
# ----------------------------------------------------------------------------

proc ::gate_driver::WritePins {boxes} {
    set path [file join $::layout::build mag gate_driver.pins]
    set handle [open $path w]
    dict for {name box} $boxes {
        lassign $box layer x1 y1 x2 y2
        puts $handle [format "%-5s %-7s %8.3f %8.3f %8.3f %8.3f" $name $layer $x1 $y1 $x2 $y2]
    }
    close $handle
}

::layout::run {
    set boxes [::gate_driver::Draw]
    ::layout::finish gate_driver
    ::gate_driver::WritePins $boxes
}
