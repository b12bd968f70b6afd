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

    if {![file isfile $path] || ![file readable $path]} {
        return -code error "sizes file $path cannot be read"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set limits [dict create]
    foreach {key kind least greatest} $schema {
        dict set limits $key [list $kind $least $greatest]
    }

    # rows, each value checked on its own line
    set sizes [dict create]
    set rows [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            return -code error "$path:$number: expected a name and a value, got '$line'"
        }
        lassign $words key value
        if {![dict exists $limits $key]} {
            return -code error "$path:$number: unknown size '$key'"
        }
        if {[dict exists $sizes $key]} {
            return -code error "$path:$number: size '$key' given twice"
        }
        set fault [Check $key $value {*}[dict get $limits $key]]
        if {$fault ne ""} {
            return -code error "$path:$number: size '$key' $fault"
        }
        dict set sizes $key $value
        dict set rows $key $number
    }

    foreach key [dict keys $limits] {
        if {![dict exists $sizes $key]} {
            return -code error "$path: size '$key' is missing"
        }
    }

    # widths split into fingers
    foreach {width count} $pairs {
        set w [dict get $sizes $width]
        set n [dict get $sizes $count]
        set place $path:[dict get $rows $width]
        set units [Thousandths $w]
        if {$n == 0} {
            if {$units != 0} {
                return -code error "$place: '$width' = $w needs '$count' above 0"
            }
            continue
        }
        if {$units eq "" || $units % (5 * $n) != 0} {
            return -code error "$place: '$width' = $w in $n fingers is off the 5 nm grid"
        }
        if {$units < 420 * $n} {
            return -code error "$place: '$width' = $w in $n fingers is under 0.42 um a finger"
        }
    }
    return $sizes
}

# Fault of one value against its kind and range, or an empty string. Values
# are written into the netlists as they stand, so each must be a plain
# decimal (0.42, 36). Tcl reads 036 as octal where ngspice reads 36, and NaN
# passes every range check. A sign is taken only where the range goes below
# zero.
proc ::ossamux::sizes::Check {key value kind least greatest} {
    variable pairs

    set pattern {^(0|[1-9][0-9]*)(\.[0-9]+)?$}
    if {$least < 0} {
        set pattern {^-?(0|[1-9][0-9]*)(\.[0-9]+)?$}
    }
    if {![regexp $pattern $value -> whole fraction]} {
        if {[string is double -strict $value]} {
            return "is not a plain decimal: '$value'"
        }
        return "is not a number: '$value'"
    }
    if {$kind in {count stages} && $fraction ne ""} {
        return "must be a whole number: '$value'"
    }
    if {$value < $least || $value > $greatest} {
        return "= $value lies outside $least to $greatest"
    }

    # paired widths are held to the grid a finger at a time
    set single [expr {$kind eq "width" && $key ni [dict keys $pairs]}]
    if {$kind eq "length" || $single} {
        set units [Thousandths $value]
        if {$units eq "" || $units % 5 != 0} {
            return "= $value is off the 5 nm grid"
        }
    }
    return ""
}

# Plain decimal in whole nm, or an empty string when it is finer than 1 nm
proc ::ossamux::sizes::Thousandths {value} {
    regexp {^([0-9]+)(?:\.([0-9]+))?$} $value -> whole fraction
    set fraction [string trimright $fraction 0]
    if {[string length $fraction] > 3} {
        return ""
    }
    set fraction [string range ${fraction}000 0 2]
    return [expr {[scan $whole %d] * 1000 + [scan $fraction %d]}]
}

# Width of one finger, rounded to the grid
proc ::ossamux::sizes::finger {sizes width count} {
    set n [dict get $sizes $count]
    if {$n == 0} {
        return 0
    }
    return [format %.3f [expr {round(200.0 * [dict get $sizes $width] / $n) / 200.0}]]
}

package provide ossamux::sizes 0.1
