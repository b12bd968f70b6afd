# ----------------------------------------------------------------------------
# montecarlo.test    Statistics, seed shares and fixed-seed runs
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::montecarlo

set scratch [file join $root build test montecarlo]
file delete -force $scratch
file mkdir $scratch

# one tt_mm section that draws a resistor of 1000 Ohm and sigma 100 Ohm
set library [file join $root tests cases library_drawn_resistor.spice]
set bench   [file join $root tests cases drawn_resistor.sp]

proc write {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc drawn {args} {
    global library bench
    ossamux::montecarlo::run -bench $bench -library $library -figures ohms {*}$args
}

# A runner result of one share: figures outside samples, then seed -> figures
proc share {plain args} {
    set samples [dict create]
    set order {}
    foreach {seed figures} $args {
        dict set samples $seed $figures
        lappend order $seed
    }
    return [dict create figures $plain samples $samples order $order log share.log]
}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

test montecarlo-mean {the mean of four values, by hand 2.5} -body {
    ossamux::montecarlo::mean {1 2 3 4}
} -result 2.5

test montecarlo-sigma-hand {the sigma with n - 1, by hand sqrt(32 / 7) = 2.13809} -body {
    format %.5f [ossamux::montecarlo::sigma {2 4 4 4 5 5 7 9}]
} -result 2.13809

test montecarlo-sigma-orders {unequal values give one sigma in both orders} -body {
    list [format %.6f [ossamux::montecarlo::sigma {1 5 2}]] \
         [format %.6f [ossamux::montecarlo::sigma {2 5 1}]]
} -result {2.081666 2.081666}

test montecarlo-sigma-equal {equal values have a sigma of 0} -body {
    ossamux::montecarlo::sigma {3 3 3}
} -result 0.0

test montecarlo-summary-ascending {least and greatest of rising values} -body {
    set summary [ossamux::montecarlo::summary {-2.5 1 7}]
    list [dict get $summary count] [dict get $summary least] [dict get $summary greatest]
} -result {3 -2.5 7}

test montecarlo-summary-descending {least and greatest of falling values} -body {
    set summary [ossamux::montecarlo::summary {7 1 -2.5}]
    list [dict get $summary least] [dict get $summary greatest]
} -result {-2.5 7}

test montecarlo-summary-numeric {least and greatest are taken as numbers, not as text} -body {
    set summary [ossamux::montecarlo::summary {10 9 100}]
    list [dict get $summary least] [dict get $summary greatest]
} -result {9 100}

test montecarlo-mean-none {the mean of no values fails} -body {
    ossamux::montecarlo::mean {}
} -returnCodes error -result {0 values, at least 1 needed}

test montecarlo-sigma-one {the sigma of one value fails} -body {
    ossamux::montecarlo::sigma {4}
} -returnCodes error -result {1 values, at least 2 needed}

test montecarlo-sigma-garbled {a garbled value fails} -body {
    ossamux::montecarlo::sigma {1 2x 3}
} -returnCodes error -result {'2x' is not a finite number}

test montecarlo-sigma-nan {a value that is not a number fails} -body {
    ossamux::montecarlo::summary {1 NaN 3}
} -returnCodes error -result {'NaN' is not a finite number}

# ----------------------------------------------------------------------------
# Seed shares
# ----------------------------------------------------------------------------

test montecarlo-shares-uneven {ten seeds on three workers} -body {
    ossamux::montecarlo::shares 1 10 3
} -result {{1 2 3 4} {5 6 7} {8 9 10}}

test montecarlo-shares-first {shares start at the first seed} -body {
    ossamux::montecarlo::shares 7 3 2
} -result {{7 8} 9}

test montecarlo-shares-few {fewer seeds than workers give one seed a share} -body {
    ossamux::montecarlo::shares 1 2 5
} -result {1 2}

test montecarlo-shares-zero {no samples are refused} -body {
    ossamux::montecarlo::shares 1 0 2
} -returnCodes error -result {count must be a whole number above 0, not '0'}

test montecarlo-shares-garbled {a garbled first seed is refused} -body {
    ossamux::montecarlo::shares one 4 2
} -returnCodes error -result {first must be a whole number above 0, not 'one'}

# ----------------------------------------------------------------------------
# Collection
# ----------------------------------------------------------------------------

test montecarlo-collect {figures of two shares make one table} -body {
    ossamux::montecarlo::collect {{1 2} 3} \
        [dict create share_0 [share {} 1 {a 1.5} 2 {a 2.5}] share_1 [share {} 3 {a 3.5}]] a
} -result {1 {a 1.5} 2 {a 2.5} 3 {a 3.5}}

test montecarlo-collect-outside {a figure printed outside a sample fails} -body {
    ossamux::montecarlo::collect {1} [dict create share_0 [share {a 1} 1 {a 2}]] a
} -returnCodes error -result {share.log: figures printed outside a sample: a}

test montecarlo-collect-order {a share whose samples ran out of order fails} -body {
    ossamux::montecarlo::collect {{1 2}} [dict create share_0 [share {} 2 {a 1} 1 {a 2}]] a
} -returnCodes error -result {share.log: samples 2 1 ran, 1 2 expected}

test montecarlo-collect-lost-sample {a share that lost a sample fails} -body {
    ossamux::montecarlo::collect {{1 2}} [dict create share_0 [share {} 1 {a 1}]] a
} -returnCodes error -result {share.log: samples 1 ran, 1 2 expected}

test montecarlo-collect-missing {a figure missing in one sample fails, naming the sample} -body {
    ossamux::montecarlo::collect {{1 2}} [dict create share_0 [share {} 1 {a 1} 2 {b 1}]] a
} -returnCodes error -result {share.log: figure a is missing in sample 2}

test montecarlo-collect-twice {a figure printed twice in one sample fails} -body {
    ossamux::montecarlo::collect {{1 2}} [dict create share_0 [share {} 1 {a 1} 2 {a {1 2}}]] a
} -returnCodes error -result {share.log: figure a is printed 2 times in sample 2}

test montecarlo-collect-no-share {a share with no result fails} -body {
    ossamux::montecarlo::collect {1 2} [dict create share_0 [share {} 1 {a 1}]] a
} -returnCodes error -result {share_1 has no result}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

test montecarlo-run-needs-bench {a run without a bench is refused} -body {
    ossamux::montecarlo::run -folder $scratch -figures a
} -returnCodes error -result {option -bench is needed}

test montecarlo-run-needs-figures {a run without figures is refused} -body {
    ossamux::montecarlo::run -bench $bench -folder $scratch
} -returnCodes error -result {option -figures is needed}

test montecarlo-run-no-variation {a run without variation is refused} -body {
    drawn -folder $scratch -variation none
} -returnCodes error -result {a Monte Carlo run needs mismatch or global variation}

test montecarlo-run-seeds-twice {seeds given twice are refused} -body {
    drawn -folder $scratch -seeds {1 2 1}
} -returnCodes error -result {seeds are given twice: 1 2 1}

test montecarlo-run-unknown-option {an unknown option is refused} -body {
    drawn -folder $scratch -seed 1
} -returnCodes error -match glob -result {unknown option '-seed', known: -bench*}

test montecarlo-run-missing-section {a library without the section stops the run, naming it} -body {
    set plain [write plain.lib.spice "* plain\n.lib tt\n.endl tt\n"]
    ossamux::montecarlo::run -bench $bench -library $plain -figures ohms -folder $scratch -samples 2
} -returnCodes error -match glob -result {section 'tt_mm' is not defined in *plain.lib.spice}

set main  [drawn -folder [file join $scratch main] -samples 40 -workers 3]
set again [drawn -folder [file join $scratch again] -seeds {31 2} -workers 1]

test montecarlo-run-csv {the CSV holds a header and the 40 seeds in order} -body {
    set handle [open [dict get $main csv] r]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    list [lindex $rows 0] [llength $rows] [lindex [split [lindex $rows 1] ,] 0] \
         [lindex [split [lindex $rows end] ,] 0] [file dirname [dict get $main csv]]
} -result [list seed,ohms 41 1 40 [file join $scratch main]]

test montecarlo-run-spread {40 draws of sigma 100 Ohm give a mean and sigma near the draw's} -body {
    set summary [dict get $main summary ohms]
    list [dict get $summary count] \
         [expr {abs([dict get $summary mean] - 1000) < 50}] \
         [expr {[dict get $summary sigma] > 70 && [dict get $summary sigma] < 140}]
} -result {40 1 1}

test montecarlo-run-repeat {a seed run again, alone and in another order, repeats its draw} -body {
    list [expr {[dict get $main samples 31 ohms] == [dict get $again samples 31 ohms]}] \
         [expr {[dict get $main samples 2 ohms] == [dict get $again samples 2 ohms]}]
} -result {1 1}

test montecarlo-run-differ {two seeds give two draws} -body {
    expr {[dict get $main samples 1 ohms] != [dict get $main samples 2 ohms]}
} -result 1

test montecarlo-run-missing-figure {a figure that the bench does not print fails the run} -body {
    ossamux::montecarlo::run -bench $bench -library $library -figures {ohms volts} \
        -folder [file join $scratch missing] -samples 2 -workers 1
} -returnCodes error -match glob -result {*: figure volts is missing in sample 1}

test montecarlo-run-printed-twice {a figure that the bench prints twice fails the run} -body {
    set twice [write twice.sp "* twice\nv1 top 0 1\nr1 top 0 {rdraw}\n.control\nop\nlet ohms = -1 / i(v1)\nprint ohms\nprint ohms\n.endc\n.end\n"]
    ossamux::montecarlo::run -bench $twice -library $library -figures ohms \
        -folder [file join $scratch twice] -samples 2 -workers 1
} -returnCodes error -match glob -result {*: figure ohms is printed 2 times in sample 1}

# an earlier run's samples in the same folder, as a failed run would find them
proc earlier {name} {
    global scratch
    file mkdir [file join $scratch $name]
    set handle [open [file join $scratch $name samples.csv] w]
    puts $handle "seed,ohms\n1,1000"
    close $handle
    return [file join $scratch $name]
}

test montecarlo-run-failed-figure-keeps-no-csv {a run that fails on a missing figure leaves no samples.csv} -body {
    set folder [earlier stale_figure]
    set status [catch {drawn -figures {ohms volts} -folder $folder -samples 2 -workers 1}]
    list $status [glob -nocomplain -tails -directory $folder samples.csv*]
} -result {1 {}}

test montecarlo-run-failed-ngspice-keeps-no-csv {a run whose ngspice fails leaves no samples.csv} -body {
    set broken [write broken.sp "* broken\nv1 top 0 1\nx1 top 0 nothere\n.control\nop\n.endc\n.end\n"]
    set folder [earlier stale_run]
    set status [catch {ossamux::montecarlo::run -bench $broken -library $library -figures ohms \
        -folder $folder -samples 2 -workers 1}]
    list $status [glob -nocomplain -tails -directory $folder samples.csv*]
} -result {1 {}}

test montecarlo-run-replaces-csv {a run into a folder with earlier samples writes its own} -body {
    set folder [earlier stale_pass]
    set result [drawn -folder $folder -samples 2 -workers 1]
    set handle [open [dict get $result csv] r]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    list [llength $rows] [lindex $rows 0] [glob -nocomplain -tails -directory $folder samples.csv*]
} -result {3 seed,ohms samples.csv}

cleanupTests
