# ----------------------------------------------------------------------------
# release.tcl    Body release offset and pfet side ratio study
# ----------------------------------------------------------------------------

package require ossamux::bench
package require ossamux::deck
package require ossamux::equations
package require ossamux::netlist
package require ossamux::ngspice
package require ossamux::sizes

namespace eval ::ossamux::release {
    namespace export variant points best choose run

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    variable offsets  {-1 0 1}
    variable ratios   {0.25 0.5 0.75 1}
    variable shares   {0.3 0.35 0.4 0.45}
    variable corners  {ss_hot ss_cold}
    variable mid      0.9

    # The pedestal row is 5 mV at 0.9 V, and half of it is held back for the
    # layout's gate-to-out coupling, as the bandwidth budget holds half back.
    variable mid_margin_mv  2.5
    variable least_gain     0.707

    variable range_figures   {range_level_v range_pedestal_mv range_worst_mv range_worst_level_v}
    variable sampled_figures {sampled_gain sampled_f3db_mhz sampled_level_v}
}

# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

# Offset, side ratio and dummy share of each point: every offset and ratio
# with half-size dummies, then the smaller dummies at the architecture's
# offset with equal sides
proc ::ossamux::release::points {} {
    variable offsets
    variable ratios
    variable shares
    set result {}
    foreach offset $offsets {
        foreach ratio $ratios {
            lappend result [list $offset $ratio 0.5]
        }
    }
    foreach share $shares {
        lappend result [list 1 1 $share]
    }
    return $result
}

proc ::ossamux::release::Name {offset ratio share} {
    return [format "offset_%s_ratio_%s_dummy_%s" [string map {- m} $offset] $ratio $share]
}

# Sizes text with the release offset, the pfet side ratio and the dummy
# widths replaced, each dummy share times its main device. Every row must
# be there once.
proc ::ossamux::release::variant {text offset ratio share} {
    set widths {}
    foreach type {nfet pfet} {
        if {[regexp -all -line "^\\s*bulk_${type}_w\\s+\\S+\\s*$" $text] != 1
                || ![regexp -line "^\\s*bulk_${type}_w\\s+(\\S+)\\s*$" $text -> width]
                || ![string is double -strict $width]} {
            return -code error "the sizes text holds no single number for bulk_${type}_w"
        }
        lappend widths bulk_${type}_dummy_w [format %.6g [expr {$share * $width}]]
    }
    foreach {key value} [list body_release_offset $offset pfet_out_ratio $ratio {*}$widths] {
        set count [regsub -all -line "^(\\s*$key\\s+)\\S+\\s*$" $text "\\1$value" text]
        if {$count != 1} {
            return -code error "the sizes text holds $count rows of $key, not one"
        }
    }
    return $text
}

# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------

# Point name of the least or greatest value of key over the rows
proc ::ossamux::release::best {rows key sense} {
    if {$sense ni {least greatest}} {
        return -code error "sense must be least or greatest, not '$sense'"
    }
    set pairs {}
    dict for {name row} $rows {
        if {![dict exists $row $key]} {
            return -code error "point $name has no $key"
        }
        lappend pairs $name [dict get $row $key]
    }
    return [ossamux::equations::$sense $pairs]
}

# The point chosen: of those that keep the pedestal at 0.9 V within margin
# and the held gain at least least_gain at every slow corner, the one of
# least worst pedestal over the input range
proc ::ossamux::release::choose {rows margin least_gain} {
    set pairs {}
    dict for {name row} $rows {
        foreach key {mid_magnitude_mv least_gain worst_mv} {
            if {![dict exists $row $key]} {
                return -code error "point $name has no $key"
            }
        }
        if {[dict get $row mid_magnitude_mv] <= $margin
                && [dict get $row least_gain] >= $least_gain} {
            lappend pairs $name [dict get $row worst_mv]
        }
    }
    if {[llength $pairs] == 0} {
        return -code error "no point keeps the pedestal at 0.9 V within $margin mV\
            and the held gain at least $least_gain"
    }
    return [ossamux::equations::least $pairs]
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# Every point's netlists from a copy of the sizes file, then the pedestal
# over the input range at tt and the held gain at the slow corners, all
# jobs on every worker. Returns point -> figures and writes figures.txt.
proc ::ossamux::release::run {folder args} {
    variable root
    variable corners
    variable mid
    variable range_figures
    variable sampled_figures

    set options [dict create \
        -sizes    [file join $root cells sizes.txt] \
        -points   [points] \
        -range    [file join $root benches pedestal_range.sp] \
        -sampled  [file join $root benches sampled.sp] \
        -workers  0 \
        -channel  stdout]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            return -code error "unknown option '$key', known: [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    set path [dict get $options -sizes]
    if {![file readable $path]} {
        return -code error "sizes file $path cannot be read"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # netlists of every point
    set range [ossamux::deck::bench [dict get $options -range]]
    set sampled [ossamux::deck::bench [dict get $options -sampled]]
    set jobs {}
    set names {}
    foreach point [dict get $options -points] {
        lassign $point offset ratio share
        set name [Name $offset $ratio $share]
        lappend names $name
        set place [file join $folder points $name]
        file mkdir $place
        set sizes [file join $place sizes.txt]
        set handle [open $sizes w]
        puts -nonewline $handle [variant $text $offset $ratio $share]
        close $handle
        ossamux::netlist::write $sizes [file join $place cells]
        set netlist [list [file join $place cells ossamux.spice]]
        lappend jobs ${name}_range [ossamux::deck::text $range -corner tt -netlists $netlist]
        foreach corner $corners {
            lappend jobs ${name}_$corner [ossamux::deck::text $sampled -corner $corner \
                -netlists $netlist]
        }
    }
    set results [ossamux::ngspice::run [file join $folder runs] $jobs \
        -workers [dict get $options -workers]]

    # figures of every point
    set rows [dict create]
    foreach name $names point [dict get $options -points] {
        lassign $point offset ratio share
        set found [dict get $results ${name}_range figures]
        foreach figure $range_figures {
            if {![dict exists $found $figure]} {
                return -code error "$name: pedestal range printed no $figure\
                    (see [dict get $results ${name}_range log])"
            }
        }
        set levels [dict get $found range_level_v]
        set steps [dict get $found range_pedestal_mv]
        if {[llength $levels] != [llength $steps] || [llength $levels] == 0} {
            return -code error "$name: [llength $levels] levels and [llength $steps] pedestals"
        }
        set at_mid ""
        foreach level $levels step $steps {
            if {abs($level - $mid) < 1e-6} {
                set at_mid $step
            }
        }
        if {$at_mid eq ""} {
            return -code error "$name: no pedestal at $mid V"
        }
        set worst [ossamux::bench::values $found {range_worst_mv range_worst_level_v}]
        set row [dict create offset $offset ratio $ratio share $share levels $levels steps $steps \
            mid_mv $at_mid mid_magnitude_mv [expr {abs($at_mid)}] \
            worst_mv [dict get $worst range_worst_mv] \
            worst_level_v [dict get $worst range_worst_level_v]]
        set gains {}
        foreach corner $corners {
            set values [ossamux::bench::values [dict get $results ${name}_$corner figures] \
                $sampled_figures]
            dict set row gain_$corner [dict get $values sampled_gain]
            dict set row f3db_$corner [dict get $values sampled_f3db_mhz]
            lappend gains $corner [dict get $values sampled_gain]
        }
        dict set row least_gain [lindex [ossamux::equations::least $gains] 1]
        dict set rows $name $row
    }

    # table
    set header [format "%-32s %6s %6s %6s %9s" point offset ratio share mid_mv]
    foreach level [dict get [lindex [dict values $rows] 0] levels] {
        append header [format " %7s" [format %.1f $level]]
    }
    append header [format " %8s %8s" worst_mv at_v]
    foreach corner $corners {
        append header [format " %8s" $corner]
    }
    set lines [list "pedestal in mV at tt by input level, held gain at 100 MHz" $header]
    dict for {name row} $rows {
        set line [format "%-32s %6s %6s %6s %9.3f" $name [dict get $row offset] \
            [dict get $row ratio] [dict get $row share] [dict get $row mid_mv]]
        foreach step [dict get $row steps] {
            append line [format " %7.3f" $step]
        }
        append line [format " %8.3f %8.1f" [dict get $row worst_mv] [dict get $row worst_level_v]]
        foreach corner $corners {
            append line [format " %8.4f" [dict get $row gain_$corner]]
        }
        lappend lines $line
    }
    lappend lines ""
    foreach {label key sense} {
        "least pedestal magnitude at 0.9 V"         mid_magnitude_mv least
        "least worst pedestal over the range"       worst_mv         least
        "greatest least held gain"                  least_gain       greatest
    } {
        lassign [best $rows $key $sense] name value
        lappend lines [format "%-40s %-32s %.4f" $label $name $value]
    }
    variable mid_margin_mv
    variable least_gain
    lassign [choose $rows $mid_margin_mv $least_gain] name value
    lappend lines [format "%-40s %-32s %.4f" "chosen: least worst over the range with" $name $value] \
        [format "  the pedestal at 0.9 V within %g mV and the held gain at least %g" \
            $mid_margin_mv $least_gain]
    file mkdir $folder
    set handle [open [file join $folder figures.txt] w]
    puts $handle [join $lines \n]
    close $handle
    puts [dict get $options -channel] [join $lines \n]
    return $rows
}

package provide ossamux::release 0.1
