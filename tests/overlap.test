# ----------------------------------------------------------------------------
# overlap.test    Break-before-make charge between two channels
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::overlap

set scratch [file join $root build test overlap]
file delete -force $scratch
file mkdir $scratch

set cases   [file join $root tests cases]
set stub    [file join $cases overlap_stub.spice]
set table   [ossamux::equations::read_table [file join $root lib ossamux fit_table.txt]]
set switch  [dict create bulk_nfet_w 80 bulk_pfet_w 125 switch_l 0.25]

# Figures of one corner as the deck prints them, picking as the deck does
proc row {high low} {
    lassign [ossamux::overlap::greater $high $low] - signed
    return [dict create overlap_pc [list [expr {abs($signed)}]] \
        overlap_signed_pc [list $signed] old_high_pc [list $high] old_low_pc [list $low]]
}

proc failures {rows} {
    return [dict get [ossamux::overlap::judge $rows {ff_hot ss_cold} 0.1] failures]
}

proc constant {value level} {
    return $value
}

proc sloped {level} {
    return [expr {20.0 + 50.0 * $level}]
}

# ----------------------------------------------------------------------------
# Judge
# ----------------------------------------------------------------------------

test overlap-judge-under {charges just under the limit at both corners pass} -body {
    failures [dict create ff_hot [row 0.0999 -0.01] ss_cold [row 0.01 -0.0999]]
} -result {}

test overlap-judge-ff-hot-past {a charge just past the limit at ff_hot fails} -body {
    failures [dict create ff_hot [row 0.1001 -0.01] ss_cold [row 0.01 -0.0999]]
} -match glob -result {{ff_hot: overlap_pc 0.1001 pC is not under 0.1 pC}}

test overlap-judge-ss-cold-past {a charge just past the limit at ss_cold fails} -body {
    failures [dict create ff_hot [row 0.0999 -0.01] ss_cold [row 0.01 -0.1001]]
} -match glob -result {{ss_cold: overlap_pc 0.1001 pC is not under 0.1 pC}}

test overlap-judge-at-limit {a charge on the limit fails} -body {
    llength [failures [dict create ff_hot [row 0.1 0.0] ss_cold [row 0.0 0.0]]]
} -result 1

test overlap-judge-missing-corner {a corner without figures fails} -body {
    failures [dict create ff_hot [row 0.01 -0.01]]
} -result {{ss_cold: no figures}}

test overlap-judge-missing-figure {a corner missing a figure fails} -body {
    failures [dict create ff_hot [row 0.01 -0.01] \
        ss_cold [dict remove [row 0.01 -0.01] overlap_signed_pc]]
} -result {{ss_cold: figure overlap_signed_pc is missing}}

test overlap-judge-garbled {a garbled figure fails} -body {
    set garbled [dict replace [row 0.01 -0.01] old_low_pc {-0.0.1}]
    failures [dict create ff_hot [row 0.01 -0.01] ss_cold $garbled]
} -result {{ss_cold: figure old_low_pc is not a number: '-0.0.1'}}

test overlap-judge-nan {a NaN figure fails} -body {
    set garbled [dict replace [row 0.01 -0.01] overlap_pc nan]
    llength [failures [dict create ff_hot $garbled ss_cold [row 0.01 -0.01]]]
} -result 1

test overlap-judge-deck-pick {a deck whose overlap_pc is the smaller charge fails} -body {
    set wrong [dict replace [row 0.02 -0.09] overlap_pc 0.02 overlap_signed_pc 0.02]
    failures [dict create ff_hot $wrong ss_cold [row 0.01 -0.01]]
} -match glob -result {{ff_hot: the deck printed overlap_pc 0.02 *greater charge is -0.09}}

# Each margin is 1e-5 of the charge plus 1e-12 pC. At 0.0566547 pC the two
# printed figures below lie exactly that far from it in binary.
test overlap-judge-margin-magnitude {an overlap_pc off by exactly its margin passes, past it fails} -body {
    set pick [dict create overlap_pc 0.056654133452 overlap_signed_pc 0.0566547 \
        old_high_pc 0.0566547 old_low_pc -0.01]
    set past [dict replace $pick overlap_pc 0.05665413]
    list [failures [dict create ff_hot $pick ss_cold [row 0.01 -0.01]]] \
        [llength [failures [dict create ff_hot $past ss_cold [row 0.01 -0.01]]]]
} -result {{} 1}

test overlap-judge-margin-signed {an overlap_signed_pc off by exactly its margin passes, past it fails} -body {
    set pick [dict create overlap_pc 0.0566547 overlap_signed_pc -0.056655266548 \
        old_high_pc 0.01 old_low_pc -0.0566547]
    set past [dict replace $pick overlap_signed_pc -0.05665527]
    list [failures [dict create ff_hot [row 0.01 -0.01] ss_cold $pick]] \
        [llength [failures [dict create ff_hot [row 0.01 -0.01] ss_cold $past]]]
} -result {{} 1}

test overlap-judge-margin-zero {with no charge the margin is 1e-12 pC, in both figures} -body {
    set zero [row 0.0 0.0]
    list [failures [dict create ff_hot [dict replace $zero overlap_pc 1e-12] \
            ss_cold [dict replace $zero overlap_signed_pc -1e-12]]] \
        [llength [failures [dict create ff_hot [dict replace $zero overlap_pc 2e-12] \
            ss_cold [dict replace $zero overlap_signed_pc -2e-12]]]]
} -result {{} 2}

# ----------------------------------------------------------------------------
# Greater magnitude
# ----------------------------------------------------------------------------

test overlap-greater-high {the high direction is picked when its magnitude is greater} -body {
    list [ossamux::overlap::greater 0.05 -0.03] [ossamux::overlap::greater -0.05 0.03]
} -result {{high 0.05} {high -0.05}}

test overlap-greater-low {the low direction is picked when its magnitude is greater} -body {
    list [ossamux::overlap::greater 0.03 -0.05] [ossamux::overlap::greater -0.03 0.05]
} -result {{low -0.05} {low 0.05}}

test overlap-greater-garbled {a charge that is not a number fails} -body {
    ossamux::overlap::greater 0.03 {}
} -returnCodes error -result {charge '' is not a number}

# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

# Worked at ss_cold from make overlap (tclsh bin/ossamux overlap), with the
# early select and the pins swapped (old 0.2 V, new 1.6 V), which gives the
# greater charge:
#
#   pad resistance, op of pad_cell        90.63 Ohm
#   steady levels: old pin, out, new pin  0.621, 0.774, 1.179 V
#   Ron of the old channel at 0.697 V     32.8 Ohm  (equations, bodies on in)
#   Ron of the new channel at 0.976 V     87.2 Ohm
#   loop, 2 x 90.63 + 32.8 + 87.2         301.2 Ohm
#   current, -1.4 V / 301.2 Ohm           -4.648 mA
#   overlap of the 50 % en crossings      1.006 ns
#   hand charge                           -4.674 pC
#   measured charge (old_low_pc)          -3.806 pC, ratio 0.814
#
# The hand value leaves out the slew of out (about 3 pF) from the old pin's
# level at the start of the overlap, which the old pin does not supply.

test overlap-hand-constant {a constant Ron gives 1.4 V over the loop times the overlap} -body {
    set check [ossamux::overlap::hand 1.6 0.2 80 1e-9 {constant 50}]
    lmap name {loop_ohm current_a charge_pc pin_old out pin_new} {
        format %.6g [dict get $check $name]
    }
} -result {260 0.00538462 5.38462 1.16923 0.9 0.630769}

test overlap-hand-swapped {swapped pins give the opposite charge} -body {
    format %.6g [dict get [ossamux::overlap::hand 0.2 1.6 80 1e-9 {constant 50}] charge_pc]
} -result -5.38462

test overlap-hand-levels {with a Ron that follows the level, each drop matches its Ron} -body {
    set check [ossamux::overlap::hand 1.6 0.2 80 1e-9 sloped]
    dict with check {}
    set old_drop [expr {$current_a * (80 + [sloped [expr {($pin_old + $out) / 2}]])}]
    set new_drop [expr {$current_a * (80 + [sloped [expr {($pin_new + $out) / 2}]])}]
    list [expr {abs($old_drop - (1.6 - $out)) < 1e-9}] [expr {abs($new_drop - ($out - 0.2)) < 1e-9}]
} -result {1 1}

test overlap-hand-worked {the worked calculation at ss_cold} -body {
    set check [ossamux::overlap::hand 0.2 1.6 90.6254 1.00560e-9 \
        [list ossamux::overlap::switch_ron $table ss_cold $switch]]
    lmap name {ron_old ron_new loop_ohm charge_pc} {
        format %.4g [dict get $check $name]
    }
} -result {32.78 87.18 301.2 -4.674}

test overlap-hand-no-overlap {an overlap time of zero fails} -body {
    ossamux::overlap::hand 1.6 0.2 80 0 {constant 50}
} -returnCodes error -result {overlap time must be above 0, not 0}

test overlap-hand-bad-ron {a Ron that is not a resistance fails} -body {
    ossamux::overlap::hand 1.6 0.2 80 1e-9 {constant -5}
} -returnCodes error -match glob -result {Ron '-5' at * V is not a resistance}

test overlap-hand-garbled {a garbled pad resistance fails} -body {
    ossamux::overlap::hand 1.6 0.2 8O 1e-9 {constant 50}
} -returnCodes error -result {pad '8O' is not a number}

# ----------------------------------------------------------------------------
# Hand comparison
# ----------------------------------------------------------------------------

test overlap-compare-inside {ratios just inside 25 % pass} -body {
    list [dict get [ossamux::bench::compare 3.755 5.0 0.25] verdict] \
        [dict get [ossamux::bench::compare 6.245 5.0 0.25] verdict]
} -result {pass pass}

test overlap-compare-outside {ratios just outside 25 % fail} -body {
    list [dict get [ossamux::bench::compare 3.745 5.0 0.25] verdict] \
        [dict get [ossamux::bench::compare 6.255 5.0 0.25] verdict]
} -result {FAIL FAIL}

test overlap-compare-limit {ratios of exactly 0.75 and 1.25 pass} -body {
    list [dict get [ossamux::bench::compare 3.75 5.0 0.25] verdict] \
        [dict get [ossamux::bench::compare 6.25 5.0 0.25] verdict]
} -result {pass pass}

test overlap-compare-factor {a factor of 2 either way fails} -body {
    list [dict get [ossamux::bench::compare 2.5 5.0 0.25] verdict] \
        [dict get [ossamux::bench::compare 10.0 5.0 0.25] verdict]
} -result {FAIL FAIL}

test overlap-compare-sign {a charge of the wrong sign fails} -body {
    dict get [ossamux::bench::compare -4.674 4.674 0.25] verdict
} -result FAIL

test overlap-compare-garbled {a measured charge that is not a number fails} -body {
    ossamux::bench::compare -nan 4.674 0.25
} -returnCodes error -result {measured '-nan' is not a number}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Stub decks print fixed figures, so the run's own failures show in seconds
proc stub {name bench early} {
    global scratch stub cases
    set handle [open [file join $scratch $name.txt] w]
    set status [catch {
        ossamux::overlap::run [file join $scratch $name] -corners ss_cold -hand ss_cold \
            -netlist $stub -bench [file join $cases $bench] -early [file join $cases $early] \
            -channel $handle
    } message]
    close $handle
    return [list $status $message]
}

test overlap-run-missing {a deck that does not print overlap_pc fails the run} -body {
    stub missing overlap_missing.sp overlap_early_far.sp
} -match glob -result {1 {*overlap_pc is missing*}}

test overlap-run-limit {a charge over the limit fails the run, as does a far hand check} -body {
    lassign [stub over overlap_over.sp overlap_early_far.sp] status message
    list $status [string match "*ss_cold: overlap_pc 0.2 pC is not under 0.1 pC*" $message] \
        [string match "*hand check at ss_cold*" $message]
} -result {1 1 1}

test overlap-run-hand {an early charge 20 times the hand value fails the run} -body {
    lassign [stub far overlap_pass.sp overlap_early_far.sp] status message
    list $status $message
} -match glob -result {1 {hand check at ss_cold: measured 100.000 pC against * pC by hand}}

test overlap-run-workers {a worker count below 0 is refused} -body {
    ossamux::overlap::run [file join $scratch workers] -workers -1
} -returnCodes error -result {workers must be a whole number, 0 for the default, not '-1'}

test overlap-run-workers-garbled {a worker count that is no number is refused} -body {
    ossamux::overlap::run [file join $scratch workers] -workers three
} -returnCodes error -result {workers must be a whole number, 0 for the default, not 'three'}

test overlap-run-workers-default {the default worker count is OSSAMUX_WORKERS, as in mc and bench} -body {
    set saved [expr {[info exists ::env(OSSAMUX_WORKERS)] ? $::env(OSSAMUX_WORKERS) : ""}]
    set ::env(OSSAMUX_WORKERS) 1
    set folder [file join $scratch default_workers]
    set handle [open [file join $scratch default_workers.txt] w]
    catch {
        ossamux::overlap::run $folder -corners {ss_cold ff_hot} -hand ss_cold -netlist $stub \
            -bench [file join $cases overlap_pass.sp] -early [file join $cases overlap_early_far.sp] \
            -channel $handle
    }
    close $handle
    if {$saved eq ""} {
        unset ::env(OSSAMUX_WORKERS)
    } else {
        set ::env(OSSAMUX_WORKERS) $saved
    }
    lsort [glob -nocomplain -tails -directory [file join $folder overlap_pass] worker_*]
} -result worker_0

test overlap-run-ss-cold {both decks at ss_cold: under the limit, and the hand check holds} -body {
    set handle [open [file join $scratch ss_cold.txt] w]
    set result [ossamux::overlap::run [file join $scratch ss_cold] -corners ss_cold \
        -hand ss_cold -channel $handle]
    close $handle
    set handle [open [file join $scratch ss_cold.txt] r]
    set text [read $handle]
    close $handle
    set dead [dict get $result figures -bench ss_cold]
    list [expr {[dict get $dead overlap_pc] < 0.1}] [expr {[dict get $dead gap_ns] > 0}] \
        [dict get $result hand verdict] [string match "*overlap: pass*" $text]
} -result {1 1 pass 1}

cleanupTests
