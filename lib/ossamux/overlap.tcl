# ----------------------------------------------------------------------------
# overlap.tcl    Break-before-make charge between two channels
# ----------------------------------------------------------------------------

package require ossamux::bench
package require ossamux::equations
package require ossamux::sizes

namespace eval ::ossamux::overlap {
    namespace export figures greater judge hand switch_ron run

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    variable limit_pc    0.1
    variable corners     {ff_hot ss_cold}
    variable hand_corner ss_cold
    # 0 takes OSSAMUX_WORKERS or one worker a core, as mc and bench do
    variable workers     0

    # A factor of 2 either way lies outside this band. The hand value leaves
    # out the slew of out at the start of the overlap, so it reads about 20 %
    # above the charge of the direction that sets overlap_pc.
    variable tolerance   0.25

    # pin levels of the direction printed as old_high_pc, in V
    variable high_level  1.6
    variable low_level   0.2

    variable names {
        pad_ohm overlap_pc overlap_signed_pc old_high_pc old_low_pc
        leak_high_pc leak_low_pc old_off_ns new_on_ns gap_ns swap_gap_ns
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc ::ossamux::overlap::Number {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# Direction and signed charge of the greater magnitude; a tie keeps high
proc ::ossamux::overlap::greater {high low} {
    foreach value [list $high $low] {
        if {![Number $value]} {
            return -code error "charge '$value' is not a number"
        }
    }
    if {abs($low) > abs($high)} {
        return [list low $low]
    }
    return [list high $high]
}

# ----------------------------------------------------------------------------
# Judge
# ----------------------------------------------------------------------------

# Verdict of the dead-time deck over corner -> figures. Every corner asked
# for must be there, and the deck's own pick of overlap_pc must match the
# greater of the two directions. Returns rows and failures.
proc ::ossamux::overlap::judge {rows corners limit} {
    if {![Number $limit] || $limit <= 0} {
        return -code error "limit '$limit' is not a positive number"
    }
    if {[llength $corners] == 0} {
        return -code error "no corner to judge"
    }
    set lines {}
    set failures {}
    foreach corner $corners {
        if {![dict exists $rows $corner]} {
            lappend failures "$corner: no figures"
            continue
        }
        if {[catch {
            ossamux::bench::values [dict get $rows $corner] {overlap_pc overlap_signed_pc old_high_pc old_low_pc}
        } values]} {
            lappend failures "$corner: $values"
            continue
        }
        dict with values {}
        lassign [greater $old_high_pc $old_low_pc] direction signed
        if {abs(abs($signed) - $overlap_pc) > 1e-5 * abs($signed) + 1e-12
                || abs($signed - $overlap_signed_pc) > 1e-5 * abs($signed) + 1e-12} {
            lappend failures "$corner: the deck printed overlap_pc $overlap_pc and\
                overlap_signed_pc $overlap_signed_pc, but the greater charge is $signed"
            continue
        }
        set magnitude [expr {abs($signed)}]
        if {$magnitude < $limit} {
            set verdict pass
        } else {
            set verdict FAIL
            lappend failures "$corner: overlap_pc $magnitude pC is not under $limit pC"
        }
        lappend lines [list $corner $magnitude $signed $direction $verdict]
    }
    return [dict create rows $lines failures $failures]
}

# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

# Charge through the loop of two conducting channels, pin levels in V and
# the overlap in s. ron is a command prefix that takes a level. Each switch
# drops a few hundred mV, so its Ron is taken at the middle of its two
# terminals, and the steady levels are found by bisection on out.
proc ::ossamux::overlap::hand {old new pad overlap ron} {
    foreach {name value} [list old $old new $new pad $pad overlap $overlap] {
        if {![Number $value]} {
            return -code error "$name '$value' is not a number"
        }
    }
    if {$pad <= 0} {
        return -code error "pad resistance must be above 0, not $pad"
    }
    if {$overlap <= 0} {
        return -code error "overlap time must be above 0, not $overlap"
    }
    if {$old == $new} {
        return -code error "the pins sit at one level, so no current flows"
    }

    set low [expr {min($old, $new)}]
    set high [expr {max($old, $new)}]
    for {set step 0} {$step < 60} {incr step} {
        set out [expr {($low + $high) / 2.0}]
        set into [expr {[Branch $old $out $pad $ron] + [Branch $new $out $pad $ron]}]
        if {$into > 0} {
            set low $out
        } else {
            set high $out
        }
    }
    set out [expr {($low + $high) / 2.0}]

    set current [Branch $old $out $pad $ron]
    set pin_old [expr {$old - $current * $pad}]
    set pin_new [expr {$new + $current * $pad}]
    set ron_old [Ron $ron $pin_old $out]
    set ron_new [Ron $ron $pin_new $out]
    set loop [expr {2.0 * $pad + $ron_old + $ron_new}]
    set current [expr {($old - $new) / $loop}]
    return [dict create pin_old $pin_old out $out pin_new $pin_new ron_old $ron_old \
        ron_new $ron_new loop_ohm $loop current_a $current \
        charge_pc [expr {1e12 * $current * $overlap}]]
}

# Current from a pin's source into out through the pad and the switch
proc ::ossamux::overlap::Branch {level out pad ron} {
    set current [expr {($level - $out) / $pad}]
    for {set step 0} {$step < 200} {incr step} {
        set pin [expr {$level - $current * $pad}]
        set next [expr {($level - $out) / ($pad + [Ron $ron $pin $out])}]
        if {abs($next - $current) <= 1e-9 * abs($next) + 1e-15} {
            return $next
        }
        set current [expr {($current + $next) / 2.0}]
    }
    return -code error "the loop current does not settle at out = $out V"
}

proc ::ossamux::overlap::Ron {ron pin out} {
    set value [{*}$ron [expr {($pin + $out) / 2.0}]]
    if {![Number $value] || $value <= 0} {
        return -code error "Ron '$value' at [expr {($pin + $out) / 2.0}] V is not a resistance"
    }
    return $value
}

# Ron of the bulk-switched switch by the hand equations, bodies on in
proc ::ossamux::overlap::switch_ron {table corner sizes level} {
    return [ossamux::equations::ron_switch $table $corner $level \
        [dict get $sizes bulk_nfet_w] [dict get $sizes bulk_pfet_w] \
        [dict get $sizes switch_l] input]
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc ::ossamux::overlap::Table {title rows judged} {
    set lines [list $title]
    set heading [format "%-8s %11s %11s %11s %11s %12s %12s %8s %8s %8s" corner overlap_pc \
        signed_pc old_high_pc old_low_pc leak_high_pc leak_low_pc pad_ohm gap_ns swap_gap]
    if {$judged} {
        append heading "  verdict"
    }
    lappend lines $heading
    foreach {corner values verdict} $rows {
        set line [format "%-8s %11.4g %11.4g %11.4g %11.4g %12.3g %12.3g %8.2f %8.3f %8.3f" $corner \
            {*}[lmap name {overlap_pc overlap_signed_pc old_high_pc old_low_pc leak_high_pc \
                leak_low_pc pad_ohm gap_ns swap_gap_ns} {dict get $values $name}]]
        if {$judged} {
            append line "  $verdict"
        }
        lappend lines $line
    }
    return $lines
}

proc ::ossamux::overlap::HandLines {corner check} {
    dict with check {}
    set lines [list "Hand check at $corner, select 1 ns early, old pin $old V and new pin $new V"]
    foreach {label value unit} [list \
        "pad resistance (op of pad_cell)" [format %.2f $pad]                 Ohm \
        "old pin, out, new pin"           [format "%.3f %.3f %.3f" $pin_old $out $pin_new] V \
        "Ron of the old channel"          [format %.1f $ron_old]             Ohm \
        "Ron of the new channel"          [format %.1f $ron_new]             Ohm \
        "loop resistance"                 [format %.1f $loop_ohm]            Ohm \
        "loop current"                    [format %.3f [expr {1e3 * $current_a}]] mA \
        "overlap time"                    [format %.3f [expr {1e9 * $overlap}]]   ns \
        "hand charge"                     [format %.3f $charge_pc]           pC \
        "measured charge"                 [format %.3f $measured]            pC \
        "ratio"                           [format "%.3f (tolerance %g %%)" $ratio \
                                              [expr {100 * $tolerance}]]     "" \
        "verdict"                         $verdict                           ""] {
        lappend lines [string trimright [format "  %-32s %-24s %s" $label $value $unit]]
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# Runs both decks at each corner, prints the tables and the verdict, and
# raises an error naming every failure.
proc ::ossamux::overlap::run {folder args} {
    variable root
    variable corners
    variable hand_corner
    variable workers
    variable limit_pc
    variable tolerance
    variable names
    variable high_level
    variable low_level

    set options [dict create \
        -corners  $corners \
        -hand     $hand_corner \
        -workers  $workers \
        -netlist  [file join $root build cells ossamux.spice] \
        -sizes    [file join $root cells sizes.txt] \
        -table    [file join $root lib ossamux fit_table.txt] \
        -bench    [file join $root benches overlap.sp] \
        -early    [file join $root benches overlap_early.sp] \
        -channel  stdout]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            return -code error "unknown option '$key', known: [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    set count [dict get $options -workers]
    if {![string is integer -strict $count] || $count < 0} {
        return -code error "workers must be a whole number, 0 for the default, not '$count'"
    }
    set chosen [dict get $options -corners]
    set corner [dict get $options -hand]
    if {$corner ni $chosen} {
        return -code error "hand corner '$corner' is not among the corners $chosen"
    }
    set table [ossamux::equations::read_table [dict get $options -table]]
    set sizes [ossamux::sizes::load [dict get $options -sizes]]

    # runs
    set results [dict create]
    foreach deck {-bench -early} {
        set path [dict get $options $deck]
        set found [ossamux::bench::run $path -corners $chosen \
            -netlists [list [dict get $options -netlist]] -figures $names \
            -folder [file join $folder [file rootname [file tail $path]]] -workers $count]
        foreach name $chosen {
            if {[catch {ossamux::bench::values [dict get $found $name] $names} values]} {
                return -code error "[file tail $path] at $name: $values\
                    (see [dict get $found $name log])"
            }
            dict set results $deck $name $values
        }
    }

    # dead time
    set verdict [judge [dict get $results -bench] $chosen $limit_pc]
    set failures [dict get $verdict failures]
    set rows {}
    foreach row [dict get $verdict rows] {
        lassign $row name - - - mark
        lappend rows $name [dict get $results -bench $name] $mark
    }
    set early {}
    foreach name $chosen {
        lappend early $name [dict get $results -early $name] ""
    }

    # hand check
    set values [dict get $results -early $corner]
    lassign [greater [dict get $values old_high_pc] [dict get $values old_low_pc]] direction measured
    if {$direction eq "high"} {
        lassign [list $high_level $low_level [dict get $values gap_ns]] old new gap
    } else {
        lassign [list $low_level $high_level [dict get $values swap_gap_ns]] old new gap
    }
    if {$gap >= 0} {
        return -code error "overlap_early at $corner shows no overlap (gap $gap ns)"
    }
    set pad [dict get $values pad_ohm]
    set check [hand $old $new $pad [expr {-1e-9 * $gap}] \
        [list [namespace current]::switch_ron $table $corner $sizes]]
    set outcome [ossamux::bench::compare $measured [dict get $check charge_pc] $tolerance]
    set check [dict merge $check $outcome [dict create old $old new $new pad $pad \
        overlap [expr {-1e-9 * $gap}] measured $measured tolerance $tolerance]]
    if {[dict get $outcome verdict] ne "pass"} {
        lappend failures [format "hand check at %s: measured %.3f pC against %.3f pC by hand" \
            $corner $measured [dict get $check charge_pc]]
    }

    # report
    set lines [Table "Dead time of 1 ns (limit overlap_pc < $limit_pc pC)" $rows 1]
    lappend lines "" {*}[Table "Select 1 ns early" $early 0]
    lappend lines "" {*}[HandLines $corner $check] ""
    if {[llength $failures] == 0} {
        lappend lines "overlap: pass"
    } else {
        foreach failure $failures {
            lappend lines "overlap: FAIL: $failure"
        }
    }
    puts [dict get $options -channel] [join $lines \n]
    if {[llength $failures] > 0} {
        return -code error [join $failures \n]
    }
    return [dict create figures $results hand $check]
}

package provide ossamux::overlap 0.1
