# ----------------------------------------------------------------------------
# sampled.tcl    Held-sample gain of a 100 MHz sine
# ----------------------------------------------------------------------------

package require ossamux::bench
package require ossamux::equations

namespace eval ::ossamux::sampled {
    namespace export first_order judge run

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    variable limit      0.707
    variable corners    {ss_hot ss_cold}
    variable frequency  100e6
    # 0 takes OSSAMUX_WORKERS or one worker a core, as mc and bench do
    variable workers    0

    # The held gain of the schematic reads about 1 % under the first-order
    # gain of its own AC bandwidth. A bandwidth off by a factor of 2 moves
    # the first-order gain by over 20 % at 100 MHz.
    variable tolerance  0.05

    variable names {sampled_gain sampled_f3db_mhz sampled_level_v}
}

# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

# Gain of a first-order low pass at frequency, both in Hz
proc ::ossamux::sampled::first_order {frequency f3db} {
    foreach {name value} [list frequency $frequency bandwidth $f3db] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            return -code error "$name '$value' is not a number"
        }
        if {$value <= 0} {
            return -code error "$name must be above 0, not $value"
        }
    }
    return [expr {1.0 / sqrt(1.0 + ($frequency / double($f3db)) ** 2)}]
}

# ----------------------------------------------------------------------------
# Judge
# ----------------------------------------------------------------------------

# Verdict over corner -> figures: every corner asked for must be there and
# hold a gain of at least limit. Returns the rows, the failures and the
# corner of the least gain.
proc ::ossamux::sampled::judge {rows corners limit} {
    if {![string is double -strict $limit] || $limit <= 0 || $limit >= 1} {
        return -code error "limit '$limit' must lie between 0 and 1"
    }
    if {[llength $corners] == 0} {
        return -code error "no corner to judge"
    }
    set lines {}
    set failures {}
    set gains {}
    foreach corner $corners {
        if {![dict exists $rows $corner]} {
            lappend failures "$corner: no figures"
            continue
        }
        if {[catch {ossamux::bench::values [dict get $rows $corner] {sampled_gain}} values]} {
            lappend failures "$corner: $values"
            continue
        }
        set gain [dict get $values sampled_gain]
        if {$gain <= 0} {
            lappend failures "$corner: sampled_gain $gain is not a gain"
            continue
        }
        if {$gain >= $limit} {
            set verdict pass
        } else {
            set verdict FAIL
            lappend failures "$corner: sampled_gain $gain is under $limit"
        }
        lappend lines [list $corner $gain $verdict]
        lappend gains $corner $gain
    }
    set least {}
    if {[llength $gains] > 0} {
        set least [ossamux::equations::least $gains]
    }
    return [dict create rows $lines failures $failures least $least]
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# Runs the sampled bench at each corner, holds the gain to the limit and to
# the first-order gain of the bench's own AC bandwidth at the same level,
# prints the table and raises an error naming every failure.
proc ::ossamux::sampled::run {folder args} {
    variable root
    variable corners
    variable workers
    variable limit
    variable tolerance
    variable frequency
    variable names

    set options [dict create \
        -corners  $corners \
        -workers  $workers \
        -netlists [list [file join $root build cells ossamux.spice]] \
        -bench    [file join $root benches sampled.sp] \
        -channel  stdout]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            return -code error "unknown option '$key', known: [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    set chosen [dict get $options -corners]
    if {[llength $chosen] == 0} {
        return -code error "no corner given"
    }

    set found [ossamux::bench::run [dict get $options -bench] -corners $chosen \
        -netlists [dict get $options -netlists] -figures $names \
        -folder $folder -workers [dict get $options -workers]]
    set figures [dict create]
    foreach corner $chosen {
        if {[catch {ossamux::bench::values [dict get $found $corner] $names} values]} {
            return -code error "sampled at $corner: $values (see [dict get $found $corner log])"
        }
        dict set figures $corner $values
    }

    # limit
    set verdict [judge $found $chosen $limit]
    set failures [dict get $verdict failures]

    # first-order gain of the AC bandwidth at the same level
    set lines [list [format "%-8s %9s %8s %10s %10s %8s %8s" corner level_v f3db_mhz \
        held_gain hand_gain ratio verdict]]
    set hand [dict create]
    foreach row [dict get $verdict rows] {
        lassign $row corner gain mark
        set values [dict get $figures $corner]
        set expected [first_order $frequency [expr {1e6 * [dict get $values sampled_f3db_mhz]}]]
        set outcome [ossamux::bench::compare $gain $expected $tolerance]
        dict set hand $corner [dict merge $outcome [dict create hand $expected measured $gain]]
        if {[dict get $outcome verdict] ne "pass"} {
            lappend failures [format "hand check at %s: held gain %.4f against %.4f by hand" \
                $corner $gain $expected]
            set mark FAIL
        }
        lappend lines [format "%-8s %9.3f %8.1f %10.4f %10.4f %8.4f %8s" $corner \
            [dict get $values sampled_level_v] [dict get $values sampled_f3db_mhz] \
            $gain $expected [dict get $outcome ratio] $mark]
    }
    lappend lines "" [format "limit: held gain at least %g; hand gain 1 / sqrt(1 + (f / f3db)^2)\
        at %g MHz within %g %%" $limit [expr {$frequency / 1e6}] [expr {100 * $tolerance}]]
    if {[llength [dict get $verdict least]] > 0} {
        lassign [dict get $verdict least] corner gain
        lappend lines [format "least held gain %.4f at %s" $gain $corner]
    }
    if {[llength $failures] == 0} {
        lappend lines "sampled: pass"
    } else {
        foreach failure $failures {
            lappend lines "sampled: FAIL: $failure"
        }
    }
    puts [dict get $options -channel] [join $lines \n]
    if {[llength $failures] > 0} {
        return -code error [join $failures \n]
    }
    return [dict create figures $figures hand $hand least [dict get $verdict least]]
}

package provide ossamux::sampled 0.1
