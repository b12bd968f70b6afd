# ----------------------------------------------------------------------------
# multcheck.test    Judgement, bench and run of check-mult
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::multcheck
package require ossamux::deck
package require ossamux::ngspice

set scratch [file join $root build test multcheck]
file delete -force $scratch
file mkdir $scratch

set limit $ossamux::multcheck::ratio

# Findings that pass, with entries changed or removed by each test
proc findings {args} {
    set base [dict create \
        sigma {mult 0.50 fingers 0.50 no_mult 2.00} \
        ron   {mult 215.0 fingers 215.0}]
    foreach {path value} $args {
        if {$value eq "-unset"} {
            dict unset base {*}$path
        } else {
            dict set base {*}$path $value
        }
    }
    return $base
}

proc failed {args} {
    ossamux::multcheck::failures [ossamux::multcheck::judge [findings {*}$args]]
}

# ----------------------------------------------------------------------------
# One instance against single fingers
# ----------------------------------------------------------------------------

test multcheck-equal {equal sigmas and four times without mult pass} -body {
    failed
} -result {}

test multcheck-verdicts {a passing judgement names each rule it passed} -body {
    lmap verdict [ossamux::multcheck::judge [findings]] {lindex $verdict 0}
} -result {pass pass pass}

test multcheck-fingers-wider-out {fingers just past the bound above mult fail} -body {
    failed {sigma fingers} [expr {0.50 * $limit * 1.001}]
} -match glob -result {{sigma of fingers 0.6882 % against mult 0.5 %, factor 1.376 apart*}}

test multcheck-mult-wider-out {mult just past the bound above fingers fails} -body {
    failed {sigma mult} [expr {0.50 * $limit * 1.001}] {sigma no_mult} 4.0
} -match glob -result {{sigma of fingers 0.5 % against mult 0.6882 %, factor 1.376 apart*}}

test multcheck-fingers-wider-in {fingers just inside the bound above mult pass} -body {
    failed {sigma fingers} [expr {0.50 * $limit * 0.999}]
} -result {}

test multcheck-mult-wider-in {mult just inside the bound above fingers passes} -body {
    failed {sigma mult} [expr {0.50 * $limit * 0.999}] {sigma no_mult} 4.0
} -result {}

# ----------------------------------------------------------------------------
# Without mult
# ----------------------------------------------------------------------------

test multcheck-without-under {no_mult just under three times mult fails} -body {
    failed {sigma no_mult} [expr {0.50 * 3.0 * 0.999}]
} -match glob -result {{sigma of no_mult 1.49* % is 2.997 times mult 0.5 %, least 3.000}}

test multcheck-without-over {no_mult just over three times mult passes} -body {
    failed {sigma no_mult} [expr {0.50 * 3.0 * 1.001}]
} -result {}

test multcheck-without-equal {no_mult as narrow as mult fails} -body {
    failed {sigma no_mult} 0.50
} -match glob -result {{sigma of no_mult 0.5 % is 1.000 times mult*}}

# ----------------------------------------------------------------------------
# Mean Ron of the same channels
# ----------------------------------------------------------------------------

test multcheck-ron-fingers-high {fingers' Ron just over 1 % above mult fails} -body {
    failed {ron fingers} [expr {215.0 * 1.0101}]
} -match glob -result {{mean Ron of fingers 217.17 Ohm against mult 215 Ohm, 1.010 % apart*}}

test multcheck-ron-mult-high {mult's Ron just over 1 % above fingers fails} -body {
    failed {ron mult} [expr {215.0 / (1.0 - 0.0101)}]
} -match glob -result {{mean Ron of fingers 215 Ohm against mult 217.19 Ohm, 1.010 % apart*}}

test multcheck-ron-inside {Ron 0.99 % apart either way passes} -body {
    list [failed {ron fingers} [expr {215.0 * 1.0099}]] [failed {ron mult} [expr {215.0 * 1.0099}]]
} -result {{} {}}

# No Ron ratio lands exactly 1 % from 1 in binary, so the limit itself is
# tried at a tolerance of 25 %, where 250 and 150 against 200 are exact.
test multcheck-ron-at-limit {Ron exactly the tolerance apart passes, either way} -setup {
    set saved $ossamux::multcheck::ron_tolerance
    set ossamux::multcheck::ron_tolerance 0.25
} -body {
    list [failed {ron fingers} 250.0 {ron mult} 200.0] [failed {ron fingers} 150.0 {ron mult} 200.0]
} -cleanup {
    set ossamux::multcheck::ron_tolerance $saved
} -result {{} {}}

test multcheck-ron-past-limit {Ron just past the tolerance fails, either way} -setup {
    set saved $ossamux::multcheck::ron_tolerance
    set ossamux::multcheck::ron_tolerance 0.25
} -body {
    list [llength [failed {ron fingers} 250.1 {ron mult} 200.0]] \
        [llength [failed {ron fingers} 149.9 {ron mult} 200.0]]
} -cleanup {
    set ossamux::multcheck::ron_tolerance $saved
} -result {1 1}

test multcheck-ron-sixteen {a line that lost m reads 16 times the Ron and fails} -body {
    failed {ron mult} [expr {215.0 * 16}]
} -match glob -result {{mean Ron of fingers 215 Ohm against mult 3440 Ohm*}}

# ----------------------------------------------------------------------------
# Missing and garbled figures
# ----------------------------------------------------------------------------

test multcheck-zero-mult {a sigma of zero for mult fails, and nothing is divided by it} -body {
    failed {sigma mult} 0
} -result {{sigma of mult is 0, not above zero}}

test multcheck-zero-fingers {a sigma of zero for fingers fails} -body {
    failed {sigma fingers} 0.0
} -result {{sigma of fingers is 0.0, not above zero}}

test multcheck-zero-without {a sigma of zero without mult fails} -body {
    failed {sigma no_mult} 0
} -result {{sigma of no_mult is 0, not above zero}}

test multcheck-negative {a negative Ron fails} -body {
    failed {ron mult} -215.0
} -result {{ron of mult is -215.0, not above zero}}

test multcheck-missing-sigma {a missing sigma fails, for each version} -body {
    lmap version {mult fingers no_mult} {failed [list sigma $version] -unset}
} -result {{{sigma of mult is missing}} {{sigma of fingers is missing}} {{sigma of no_mult is missing}}}

test multcheck-missing-ron {a missing mean Ron fails} -body {
    failed {ron fingers} -unset
} -result {{ron of fingers is missing}}

test multcheck-missing-all {findings with no sigma at all fail} -body {
    failed sigma -unset
} -result {{sigma of mult is missing} {sigma of fingers is missing} {sigma of no_mult is missing}}

test multcheck-garbled {a garbled sigma fails} -body {
    failed {sigma fingers} 0.5x
} -result {{sigma of fingers is not a number: '0.5x'}}

test multcheck-nan {a sigma that is not a finite number fails} -body {
    list [failed {sigma mult} NaN] [failed {sigma no_mult} Inf]
} -result {{{sigma of mult is not a number: 'NaN'}} {{sigma of no_mult is not a number: 'Inf'}}}

test multcheck-empty {a sigma that is empty fails} -body {
    failed {sigma mult} ""
} -result {{sigma of mult is not a number: ''}}

test multcheck-no-verdicts {no verdict at all is a failure} -body {
    ossamux::multcheck::failures {}
} -result {{nothing was judged}}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

# device lines of a bench: instance, model and the m and mult fields
proc devices {version} {
    set found {}
    foreach line [split [ossamux::multcheck::bench $version] \n] {
        if {[regexp {^(x\S+)\s.*(sky130_fd_pr__\w+)\s+w=(\S+)\s+l=(\S+)} $line -> name model w l]} {
            set m [expr {[regexp {\sm=(\d+)} $line -> value] ? $value : 1}]
            set mult [expr {[regexp {\smult=(\d+)} $line -> value] ? $value : "none"}]
            lappend found [list $name $model $w $l $m $mult]
        }
    }
    return $found
}

test multcheck-bench-parses {every version is a plain bench of the deck writer} -body {
    lmap version [ossamux::multcheck::versions] {
        lindex [dict get [ossamux::deck::parse [ossamux::multcheck::bench $version] $version] control] end
    }
} -result {{print ron_delta_pct ron0_ohm ron1_ohm} {print ron_delta_pct ron0_ohm ron1_ohm} {print ron_delta_pct ron0_ohm ron1_ohm}}

test multcheck-bench-mult {one instance a channel carries m=16 and mult=16} -body {
    devices mult
} -result {{x0 sky130_fd_pr__nfet_01v8 5 0.25 16 16} {x1 sky130_fd_pr__nfet_01v8 5 0.25 16 16}}

test multcheck-bench-no-mult {without mult each channel keeps m=16 alone} -body {
    devices no_mult
} -result {{x0 sky130_fd_pr__nfet_01v8 5 0.25 16 none} {x1 sky130_fd_pr__nfet_01v8 5 0.25 16 none}}

test multcheck-bench-fingers {single fingers: sixteen a channel, each without m or mult} -body {
    set lines [devices fingers]
    list [llength $lines] [llength [lsearch -all $lines {x0_* * 5 0.25 1 none}]] \
        [llength [lsearch -all $lines {x1_* * 5 0.25 1 none}]]
} -result {32 16 16}

test multcheck-bench-product-line {the mult bench holds the netlist writer's own line} -body {
    set line [ossamux::netlist::Device x0 n drain0 gate source 0 5 0.25 16 \
        [ossamux::netlist::inner_finger 5]]
    expr {[lsearch -exact [split [ossamux::multcheck::bench mult] \n] $line] >= 0}
} -result 1

test multcheck-bench-unknown {an unknown version is refused} -body {
    ossamux::multcheck::bench plain
} -returnCodes error -result {unknown version 'plain', known: mult, fingers, no_mult}

# A second simulation of the Ron figures: without mismatch, a 1 Ohm resistor
# in series with channel 0 must raise its Ron by 1 Ohm and read as a
# difference of +100 / Ron %, which a swapped sign or a factor of 2 fails.
test multcheck-bench-ron {a series 1 Ohm on channel 0 reads as +1 Ohm and +100 / Ron %} -body {
    set text [string map {
        "vdrain0   drain0   0  0.9" "vdrain0   feed0    0  0.9\nrseries   feed0    drain0  1"
    } [ossamux::multcheck::bench mult]]
    set deck [ossamux::deck::text [ossamux::deck::parse $text series] -corner tt]
    set result [ossamux::ngspice::run [file join $scratch series] [list series $deck] -workers 1]
    set figures [ossamux::ngspice::figures [dict get $result series] {ron_delta_pct ron0_ohm ron1_ohm}]
    lassign [lmap name {ron_delta_pct ron0_ohm ron1_ohm} {lindex [dict get $figures $name] 0}] \
        delta ron0 ron1
    list [expr {abs($ron0 - $ron1 - 1.0) < 0.01}] \
        [expr {abs($delta / (100.0 / (($ron0 + $ron1) / 2.0)) - 1.0) < 0.01}] \
        [expr {$ron1 > 100 && $ron1 < 400}]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------------

# Runs every version at 40 seeds through the loader, about 20 s on three
# workers. It runs in every normal test run.
test multcheck-run {the whole check at seeds 1 to 40 passes} -body {
    set result [ossamux::multcheck::run [file join $scratch run] 3]
    set sigmas [dict get $result findings sigma]
    list [lsort [dict keys $sigmas]] [ossamux::multcheck::failures [dict get $result verdicts]]
} -result {{fingers mult no_mult} {}}

# Seeds 1 to 400 with the bound of two 400-sample sigmas, the square root
# of F(0.975; 399, 399) = 1.217, beside the 40-sample check above
test multcheck-run-400 {the whole check at seeds 1 to 400 passes} -body {
    set ossamux::multcheck::samples 400
    set ossamux::multcheck::ratio 1.103
    set result [ossamux::multcheck::run [file join $scratch run400] 3]
    list [lsort [dict keys [dict get $result findings sigma]]] \
        [ossamux::multcheck::failures [dict get $result verdicts]]
} -cleanup {
    set ossamux::multcheck::samples 40
    set ossamux::multcheck::ratio 1.375
} -result {{fingers mult no_mult} {}}

cleanupTests
