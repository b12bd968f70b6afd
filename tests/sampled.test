# ----------------------------------------------------------------------------
# sampled.test    Held-sample gain, its limit and its hand check
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::sampled

set scratch [file join $root build test sampled]
file delete -force $scratch
file mkdir $scratch

set cases [file join $root tests cases]
set stub  [file join $cases sampled_stub.spice]

# Figures of one corner as bench::run returns them
proc row {gain} {
    return [dict create sampled_gain [list $gain] sampled_f3db_mhz [list 182.7] \
        sampled_level_v [list 1.13]]
}

proc verdict {rows} {
    return [ossamux::sampled::judge $rows {ss_hot ss_cold} 0.707]
}

proc stub {name netlists {bench ""}} {
    global scratch root
    if {$bench eq ""} {
        set bench [file join $root benches sampled.sp]
    }
    set handle [open [file join $scratch $name.txt] w]
    set status [catch {
        ossamux::sampled::run [file join $scratch $name] -corners ss_cold -workers 1 \
            -netlists $netlists -bench $bench -channel $handle
    } message]
    close $handle
    return [list $status $message]
}

# ----------------------------------------------------------------------------
# First-order gain
# ----------------------------------------------------------------------------

test sampled-first-order-corner {at its own bandwidth the gain is 1 / sqrt 2} -body {
    format %.5f [ossamux::sampled::first_order 100e6 100e6]
} -result 0.70711

test sampled-first-order-point {182.7 MHz gives 0.8773 at 100 MHz} -body {
    format %.4f [ossamux::sampled::first_order 100e6 182.7479e6]
} -result 0.8773

test sampled-first-order-sense {a wider bandwidth gives a higher gain} -body {
    expr {[ossamux::sampled::first_order 100e6 200e6] > [ossamux::sampled::first_order 100e6 100e6]}
} -result 1

test sampled-first-order-garbled {a bandwidth that is not a number fails} -body {
    ossamux::sampled::first_order 100e6 nan
} -returnCodes error -result {bandwidth 'nan' is not a number}

test sampled-first-order-zero {a bandwidth of 0 fails} -body {
    ossamux::sampled::first_order 100e6 0
} -returnCodes error -result {bandwidth must be above 0, not 0}

# ----------------------------------------------------------------------------
# Judge
# ----------------------------------------------------------------------------

test sampled-judge-limit {0.707 passes and 0.7069 fails} -body {
    list [dict get [verdict [dict create ss_hot [row 0.707] ss_cold [row 0.8]]] failures] \
        [dict get [verdict [dict create ss_hot [row 0.7069] ss_cold [row 0.8]]] failures]
} -result {{} {{ss_hot: sampled_gain 0.7069 is under 0.707}}}

test sampled-judge-least-first {the least gain is found when it comes first} -body {
    dict get [verdict [dict create ss_hot [row 0.75] ss_cold [row 0.80]]] least
} -result {ss_hot 0.75}

test sampled-judge-least-last {the least gain is found when it comes last} -body {
    dict get [verdict [dict create ss_hot [row 0.80] ss_cold [row 0.75]]] least
} -result {ss_cold 0.75}

test sampled-judge-missing-corner {a corner without figures fails} -body {
    dict get [verdict [dict create ss_hot [row 0.8]]] failures
} -result {{ss_cold: no figures}}

test sampled-judge-twice {a gain printed twice fails} -body {
    dict get [verdict [dict create ss_hot [row 0.8] \
        ss_cold [dict create sampled_gain {0.8 0.8}]]] failures
} -result {{ss_cold: figure sampled_gain is printed 2 times}}

test sampled-judge-garbled {a gain that is not a number fails} -body {
    dict get [verdict [dict create ss_hot [row 0.8] ss_cold [row -nan]]] failures
} -result {{ss_cold: figure sampled_gain is not a number: '-nan'}}

test sampled-judge-negative {a negative gain fails} -body {
    dict get [verdict [dict create ss_hot [row 0.8] ss_cold [row -0.8]]] failures
} -result {{ss_cold: sampled_gain -0.8 is not a gain}}

test sampled-judge-no-corner {no corner to judge fails} -body {
    ossamux::sampled::judge {} {} 0.707
} -returnCodes error -result {no corner to judge}

# ----------------------------------------------------------------------------
# Hand check
# ----------------------------------------------------------------------------

test sampled-compare-inside {ratios just inside 5 % pass} -body {
    list [dict get [ossamux::bench::compare 0.951 1.0 0.05] verdict] \
        [dict get [ossamux::bench::compare 1.049 1.0 0.05] verdict]
} -result {pass pass}

test sampled-compare-outside {ratios just outside 5 % fail} -body {
    list [dict get [ossamux::bench::compare 0.949 1.0 0.05] verdict] \
        [dict get [ossamux::bench::compare 1.051 1.0 0.05] verdict]
} -result {FAIL FAIL}

test sampled-compare-factor {half the bandwidth in the hand check fails} -body {
    set held [ossamux::sampled::first_order 100e6 182.7e6]
    set hand [ossamux::sampled::first_order 100e6 [expr {182.7e6 / 2}]]
    dict get [ossamux::bench::compare $held $hand 0.05] verdict
} -result FAIL

# ----------------------------------------------------------------------------
# Runs on the RC stub
# ----------------------------------------------------------------------------

test sampled-run-corners {the stub passes at ss_cold and fails just under the limit at ss_hot} -body {
    set handle [open [file join $scratch corners.txt] w]
    set status [catch {
        ossamux::sampled::run [file join $scratch corners] -corners {ss_hot ss_cold} -workers 2 \
            -netlists [list $stub] -channel $handle
    } message]
    close $handle
    set handle [open [file join $scratch corners.txt] r]
    set text [read $handle]
    close $handle
    list $status $message [regexp {\nss_cold +\S+ +102\.\d +0\.71\d+ +0\.71\d+ +\S+ +pass} $text] \
        [regexp {least held gain 0\.69\d+ at ss_hot} $text]
} -match glob -result {1 {ss_hot: sampled_gain 6.97*e-01 is under 0.707} 1 1}

test sampled-run-missing {a deck that does not print sampled_gain fails the run} -body {
    stub missing [list $stub] [file join $cases sampled_missing.sp]
} -match glob -result {1 {*sampled_gain is missing*}}

test sampled-run-hand {a held gain far from its bandwidth fails the hand check} -body {
    stub far [list $stub] [file join $cases sampled_far.sp]
} -result {1 {hand check at ss_cold: held gain 0.9000 against 0.7071 by hand}}

test sampled-run-no-netlist {a missing netlist fails the run} -body {
    stub absent [list [file join $scratch absent.spice]]
} -match glob -result {1 {*absent.spice cannot be read*}}

cleanupTests
