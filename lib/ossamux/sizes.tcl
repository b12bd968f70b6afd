# ----------------------------------------------------------------------------
# sizes.tcl    Reader of the cell sizes file
# ----------------------------------------------------------------------------

namespace eval ::ossamux::sizes {
    namespace export load finger

    # key          kind    least   greatest
    variable schema {
        switch_l            length  0.15    4
        nfet_w              width   0.42    1000
        nfet_fingers        count   1       400
        pfet_w              width   0.42    1000
        pfet_fingers        count   1       400
        nfet_dummy_w        width   0       1000
        nfet_dummy_fingers  count   0       400
        pfet_dummy_w        width   0       1000
        pfet_dummy_fingers  count   0       400
        edge_fingers        count   0       4
        bulk_nfet_w         width   0.42    1000
        bulk_nfet_fingers   count   1       400
        bulk_pfet_w         width   0.42    1000
        bulk_pfet_fingers   count   1       400
        bulk_nfet_dummy_w   width   0       1000
        bulk_nfet_dummy_fingers count 0     400
        bulk_pfet_dummy_w   width   0       1000
        bulk_pfet_dummy_fingers count 0     400
        pfet_out_ratio      ratio   0.2     1
        body_l              length  0.25    4
        body_nfet_w         width   0.42    20
        body_pfet_w         width   0.42    20
        driver_l            length  0.15    4
        first_wn            width   0.42    100
        first_wp            width   0.42    100
        first_fingers       count   1       40
        pass_wn             width   0.42    100
        pass_wp             width   0.42    100
        pass_fingers        count   1       40
        mid_wn              width   0.42    200
        mid_wp              width   0.42    200
        mid_fingers         count   1       40
        out_wn              width   0.42    400
        out_wp              width   0.42    400
        out_fingers         count   1       80
        body_wn             width   0.42    20
        body_wp             width   0.42    20
        body_fingers        count   1       4
        body_release_offset stages  -1      1
        pad_res_w           width   0.35    6
        pad_res_l           length  0.5     50
        pad_res_strips      count   1       40
        diode_w             width   0.45    100
        diode_l             width   0.45    100
        cap_side            width   5       40
    }

    # width and finger-count pairs that must split evenly
    variable pairs {
        nfet_w nfet_fingers  pfet_w pfet_fingers
        nfet_dummy_w nfet_dummy_fingers  pfet_dummy_w pfet_dummy_fingers
        bulk_nfet_w bulk_nfet_fingers  bulk_pfet_w bulk_pfet_fingers
        bulk_nfet_dummy_w bulk_nfet_dummy_fingers
        bulk_pfet_dummy_w bulk_pfet_dummy_fingers
        body_wn body_fingers  body_wp body_fingers
        first_wn first_fingers  first_wp first_fingers
        pass_wn pass_fingers  pass_wp pass_fingers
        mid_wn mid_fingers  mid_wp mid_fingers
        out_wn out_fingers  out_wp out_fingers
    }
}

# ----------------------------------------------------------------------------
# Parse and check
# ----------------------------------------------------------------------------

proc ::ossamux::sizes::load {path} {
    variable schema
    variable pairs

    if {![file readable $path]} {
        return -code error "sizes file $path cannot be read"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set sizes [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2} {
            return -code error "$path:$number: expected a name and a value, got '$line'"
        }
        lassign $line key value
        if {![dict exists $schema $key]} {
            return -code error "$path:$number: unknown size '$key'"
        }
        if {[dict exists $sizes $key]} {
            return -code error "$path:$number: size '$key' given twice"
        }
        dict set sizes $key $value
    }

    foreach {key kind least greatest} $schema {
        if {![dict exists $sizes $key]} {
            return -code error "$path: size '$key' is missing"
        }
        set value [dict get $sizes $key]
        if {![string is double -strict $value]} {
            return -code error "$path: size '$key' is not a number: '$value'"
        }
        if {$kind in {count stages} && ![string is integer -strict $value]} {
            return -code error "$path: size '$key' must be a whole number: '$value'"
        }
        if {$value < $least || $value > $greatest} {
            return -code error "$path: size '$key' = $value lies outside $least to $greatest"
        }
        if {$kind eq "length" && ![OnGrid $value]} {
            return -code error "$path: size '$key' = $value is off the 5 nm grid"
        }
    }

    foreach {width count} $pairs {
        set w [dict get $sizes $width]
        set n [dict get $sizes $count]
        if {$n == 0} {
            if {$w != 0} {
                return -code error "$path: '$width' = $w needs '$count' above 0"
            }
            continue
        }
        if {![OnGrid [expr {double($w) / $n}]]} {
            return -code error "$path: '$width' = $w in $n fingers is off the 5 nm grid"
        }
        if {$w / double($n) < 0.42} {
            return -code error "$path: '$width' = $w in $n fingers is under 0.42 um a finger"
        }
    }
    return $sizes
}

# Width of one finger, rounded to the grid
proc ::ossamux::sizes::finger {sizes width count} {
    set n [dict get $sizes $count]
    if {$n == 0} {
        return 0
    }
    return [format %.3f [expr {round(200.0 * [dict get $sizes $width] / $n) / 200.0}]]
}

proc ::ossamux::sizes::OnGrid {value} {
    set steps [expr {$value * 200.0}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

package provide ossamux::sizes 0.1
