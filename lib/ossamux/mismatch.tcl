# ----------------------------------------------------------------------------
# mismatch.tcl    Channel mismatch of the tool against sign-off
# ----------------------------------------------------------------------------

package require json
package require ossamux::bench
package require ossamux::equations
package require ossamux::montecarlo
package require ossamux::sizes

namespace eval ::ossamux::mismatch {
    namespace export standard_error agree signoff_sigma estimate run

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    variable samples  40
    variable figure   ron_delta_pct
    variable key      spec.ron_mismatch.schematic
    variable level    0.9

    # Two sigmas of 40 samples each differ by more than three of their
    # combined standard errors about three times in a thousand.
    variable spread   3

    # The hand estimate leaves out the edge fingers and the body ties, and a
    # factor of 2 either way lies outside this band.
    variable tolerance 0.35
}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

proc ::ossamux::mismatch::Number {name value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        return -code error "$name '$value' is not a number"
    }
}

# Standard error of a sample sigma of count normal samples
proc ::ossamux::mismatch::standard_error {sigma count} {
    Number sigma $sigma
    if {![string is integer -strict $count] || $count < 2} {
        return -code error "count must be a whole number of at least 2, not '$count'"
    }
    if {$sigma < 0} {
        return -code error "sigma must not be negative, not $sigma"
    }
    return [expr {$sigma / sqrt(2.0 * ($count - 1))}]
}

# Two sigmas of count samples each agree when they differ by no more than
# spread times their combined standard error
proc ::ossamux::mismatch::agree {first second count {spread 3}} {
    Number spread $spread
    set error [expr {hypot([standard_error $first $count], [standard_error $second $count])}]
    if {!($error > 0)} {
        return -code error "both sigmas are 0, so their error is 0"
    }
    set apart [expr {abs($first - $second)}]
    set band [expr {$spread * $error}]
    return [dict create apart $apart band $band \
        verdict [expr {$apart <= $band ? "pass" : "FAIL"}]]
}

# ----------------------------------------------------------------------------
# Sign-off report
# ----------------------------------------------------------------------------

# The figure under key in the figures of signoff's report.json
proc ::ossamux::mismatch::signoff_sigma {path key} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error "sign-off report $path cannot be read"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[catch {json::json2dict $text} report] || [catch {dict size $report}]} {
        return -code error "sign-off report $path is not a JSON object"
    }
    if {![dict exists $report figures]} {
        return -code error "sign-off report $path has no figures"
    }
    set figures [dict get $report figures]
    if {[catch {dict exists $figures $key} found] || !$found} {
        return -code error "sign-off report $path has no figure $key"
    }
    set value [dict get $figures $key]
    Number "figure $key" $value
    return $value
}

# ----------------------------------------------------------------------------
# Hand estimate
# ----------------------------------------------------------------------------

# Pelgrom estimate of the channel difference at tt with the bodies tied to
# the input, in percent, for the bulk-switched rows of a sizes file
proc ::ossamux::mismatch::estimate {table sizes level} {
    return [ossamux::equations::mismatch $table tt $level \
        [dict get $sizes bulk_nfet_w] [dict get $sizes bulk_pfet_w] \
        [dict get $sizes switch_l] input]
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# Runs the mismatch bench through the tool's Monte Carlo on the netlist that
# sign-off judged, compares its sigma with sign-off's and with the hand
# estimate, prints the table and raises an error naming every failure.
proc ::ossamux::mismatch::run {folder args} {
    variable root
    variable samples
    variable figure
    variable key
    variable level
    variable spread
    variable tolerance

    set options [dict create \
        -netlist  [file join $root build cells mux8.spice] \
        -bench    [file join $root benches mismatch.sp] \
        -report   [file join $root build signoff ossamux report.json] \
        -key      $key \
        -sizes    [file join $root cells sizes.txt] \
        -table    [file join $root lib ossamux fit_table.txt] \
        -samples  $samples \
        -workers  0 \
        -channel  stdout]
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            return -code error "unknown option '$name', known: [join [dict keys $options] {, }]"
        }
        dict set options $name $value
    }
    set count [dict get $options -samples]

    # sign-off's figure first, so that a missing report stops the run early
    set theirs [signoff_sigma [dict get $options -report] [dict get $options -key]]
    set table [ossamux::equations::read_table [dict get $options -table]]
    set sizes [ossamux::sizes::load [dict get $options -sizes]]
    set hand [estimate $table $sizes $level]

    set result [ossamux::montecarlo::run -bench [dict get $options -bench] \
        -netlists [list [dict get $options -netlist]] -corner tt -variation mismatch \
        -samples $count -first 1 -figures [list $figure] -folder $folder \
        -workers [dict get $options -workers]]
    set summary [dict get $result summary $figure]
    set ours [dict get $summary sigma]

    set failures {}
    set both [agree $ours $theirs $count $spread]
    if {[dict get $both verdict] ne "pass"} {
        lappend failures [format "tool sigma %.4f %% and sign-off sigma %.4f %% differ by %.4f,\
            over %.4f" $ours $theirs [dict get $both apart] [dict get $both band]]
    }
    set check [ossamux::bench::compare $ours $hand $tolerance]
    if {[dict get $check verdict] ne "pass"} {
        lappend failures [format "tool sigma %.4f %% against %.4f %% by the Pelgrom estimate" \
            $ours $hand]
    }

    set lines [list [format "ron_delta_pct of channels 0 and 7 at %g V, tt_mm, seeds 1 to %d" \
        $level $count]]
    foreach {label value} [list \
        "tool sigma (%)"               [format %.4f $ours] \
        "sign-off sigma (%)"           [format "%.4f  (%s)" $theirs [dict get $options -key]] \
        "difference, allowed (%)"      [format "%.4f, %.4f  (%g standard errors of %d samples)" \
                                           [dict get $both apart] [dict get $both band] $spread $count] \
        "tool mean (%)"                [format %.4f [dict get $summary mean]] \
        "Pelgrom estimate (%)"         [format "%.4f  (bodies tied to the input)" $hand] \
        "tool over estimate"           [format "%.3f  (within %g %%)" [dict get $check ratio] \
                                           [expr {100 * $tolerance}]]] {
        lappend lines [format "  %-26s %s" $label $value]
    }
    lappend lines "samples in [dict get $result csv]"
    if {[llength $failures] == 0} {
        lappend lines "check-mismatch: pass"
    } else {
        foreach failure $failures {
            lappend lines "check-mismatch: FAIL: $failure"
        }
    }
    puts [dict get $options -channel] [join $lines \n]
    if {[llength $failures] > 0} {
        return -code error [join $failures \n]
    }
    return [dict create tool $ours signoff $theirs estimate $hand agree $both hand $check \
        csv [dict get $result csv]]
}

package provide ossamux::mismatch 0.1
