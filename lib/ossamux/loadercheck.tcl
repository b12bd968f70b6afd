# ----------------------------------------------------------------------------
# loadercheck.tcl    Proof that the loader selects mismatch
# ----------------------------------------------------------------------------

package require ossamux::models
package require ossamux::montecarlo
package require ossamux::pelgrom

namespace eval ::ossamux::loadercheck {
    namespace export bench judge run

    variable samples  40
    variable corner   tt
    variable repeats  {3 1}

    # The measured spread must lie within these multiples of the Pelgrom
    # estimate. Forty samples put about 11 % of error on a sigma.
    variable least     [expr {1.0 / 3.0}]
    variable greatest  3.0

    # relative difference under which two printed figures are equal
    variable tolerance 1e-9

    # key  device                    w    l    gate  drain
    variable pairs {
        n    sky130_fd_pr__nfet_01v8   1.0  0.5  1.2   0.9
        p    sky130_fd_pr__pfet_01v8   1.0  0.5  1.2   0.9
    }
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

# Two identical devices of each type in saturation. Each prints the
# difference of the pair's currents referred to the gate by the pair's
# mean gm, in mV, so that it reads as a threshold difference.
proc ::ossamux::loadercheck::bench {} {
    variable pairs
    set lines [list "* loader check, two identical devices of each type"]
    foreach {key device w l gate drain} $pairs {
        if {$key eq "n"} {
            lappend lines \
                "vdrain_n  drain_n  0        $drain" \
                "vgate_n   gate_n   0        $gate" \
                "xn1       drain_n  gate_n   source_n1  0  $device w=$w l=$l" \
                "xn2       drain_n  gate_n   source_n2  0  $device w=$w l=$l" \
                "vsense_n1 source_n1 0       0" \
                "vsense_n2 source_n2 0       0"
        } else {
            lappend lines \
                "vsupply   supply   0        {vdd}" \
                "vdrain_p  drain_p  0        {vdd - $drain}" \
                "vgate_p   gate_p   0        {vdd - $gate}" \
                "xp1       drain_p  gate_p   source_p1  supply  $device w=$w l=$l" \
                "xp2       drain_p  gate_p   source_p2  supply  $device w=$w l=$l" \
                "vsense_p1 supply   source_p1 0" \
                "vsense_p2 supply   source_p2 0"
        }
    }
    lappend lines ".control" "op"
    foreach {key device w l gate drain} $pairs {
        set inner m$device
        lappend lines "let gm_$key = (@m.x${key}1.$inner\[gm\] + @m.x${key}2.$inner\[gm\]) / 2"
        lappend lines "let offset_${key}_mv = 1000 * (i(vsense_${key}1) - i(vsense_${key}2)) / gm_$key"
    }
    lappend lines "print offset_n_mv offset_p_mv" ".endc" ".end"
    return [join $lines \n]\n
}

proc ::ossamux::loadercheck::figures {} {
    variable pairs
    set names {}
    foreach {key device w l gate drain} $pairs {
        lappend names offset_${key}_mv
    }
    return $names
}

# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

proc ::ossamux::loadercheck::Different {first second} {
    variable tolerance
    set scale [expr {max(abs($first), abs($second))}]
    if {$scale == 0} {
        return 0
    }
    return [expr {abs($first - $second) > $tolerance * $scale}]
}

# Broken rules, one line each. The findings hold:
#   spread  key -> {sigma S estimate E} in mV
#   repeat  seed -> {figure -> {first again}}
#   differ  {seed seed} -> {figure -> {first second}}
#   stopped 1 when a missing section stopped the loader, else 0
proc ::ossamux::loadercheck::judge {findings} {
    variable least
    variable greatest
    foreach key {spread repeat differ stopped} {
        if {![dict exists $findings $key]} {
            return -code error "finding '$key' is missing"
        }
    }
    set broken {}

    dict for {key row} [dict get $findings spread] {
        foreach name {sigma estimate} {
            if {![dict exists $row $name] || ![string is double -strict [dict get $row $name]]} {
                return -code error "spread of $key has no number for $name"
            }
        }
        set sigma [dict get $row sigma]
        set estimate [dict get $row estimate]
        if {$estimate <= 0} {
            lappend broken [format "%s pair: the Pelgrom estimate is %g mV, so the spread cannot be judged" $key $estimate]
            continue
        }
        set ratio [expr {double($sigma) / $estimate}]
        if {$ratio < $least} {
            lappend broken [format "%s pair: spread collapsed, sigma %.4g mV against a Pelgrom estimate of %.4g mV (ratio %.3f, least %.3f)" \
                $key $sigma $estimate $ratio $least]
        } elseif {$ratio > $greatest} {
            lappend broken [format "%s pair: spread too wide, sigma %.4g mV against a Pelgrom estimate of %.4g mV (ratio %.3f, greatest %.3f)" \
                $key $sigma $estimate $ratio $greatest]
        }
    }
    if {[dict size [dict get $findings spread]] == 0} {
        lappend broken "no pair was measured"
    }

    dict for {seed row} [dict get $findings repeat] {
        dict for {name values} $row {
            lassign $values first again
            if {[Different $first $again]} {
                lappend broken "seed $seed did not repeat: $name $first, then $again"
            }
        }
    }
    if {[dict size [dict get $findings repeat]] == 0} {
        lappend broken "no seed was run twice"
    }

    dict for {seeds row} [dict get $findings differ] {
        dict for {name values} $row {
            lassign $values first second
            if {![Different $first $second]} {
                lappend broken "seeds [join $seeds { and }] gave the same $name, $first"
            }
        }
    }
    if {[dict size [dict get $findings differ]] == 0} {
        lappend broken "no two seeds were compared"
    }

    if {![dict get $findings stopped]} {
        lappend broken "a section missing from the library did not stop the loader"
    }
    return $broken
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# Runs the check in FOLDER and returns its findings and the broken rules
proc ::ossamux::loadercheck::run {folder {workers 0}} {
    variable samples
    variable corner
    variable repeats
    variable pairs

    file mkdir $folder
    set path [file join $folder pair.sp]
    set handle [open $path w]
    puts -nonewline $handle [bench]
    close $handle
    set names [figures]

    set main [ossamux::montecarlo::run -bench $path -corner $corner -variation mismatch \
        -samples $samples -first 1 -figures $names -folder [file join $folder samples] \
        -workers $workers]
    set again [ossamux::montecarlo::run -bench $path -corner $corner -variation mismatch \
        -seeds $repeats -figures $names -folder [file join $folder repeat] -workers 1]

    set findings [dict create spread {} repeat {} differ {}]
    foreach {key device w l gate drain} $pairs {
        set estimate [expr {1000.0 * [ossamux::pelgrom::pair_sigma $device $w $l]}]
        dict set findings spread $key [dict create \
            sigma [dict get $main summary offset_${key}_mv sigma] estimate $estimate]
    }
    foreach seed $repeats {
        foreach name $names {
            dict set findings repeat $seed $name [list \
                [dict get $main samples $seed $name] [dict get $again samples $seed $name]]
        }
    }
    foreach name $names {
        dict set findings differ {1 2} $name [list \
            [dict get $main samples 1 $name] [dict get $main samples 2 $name]]
    }

    # a library of one plain section, asked for mismatch
    set library [file join $folder one_section.lib.spice]
    set handle [open $library w]
    puts $handle "* library with a plain tt section only\n.lib tt\n.endl tt"
    close $handle
    set stopped [catch {ossamux::models::lines $corner -variation mismatch -library $library} message]
    dict set findings stopped [expr {$stopped && [string match "*section*not defined*" $message]}]
    dict set findings message $message

    return [dict create findings $findings broken [judge $findings] \
        csv [dict get $main csv]]
}

package provide ossamux::loadercheck 0.1
