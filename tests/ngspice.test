# ----------------------------------------------------------------------------
# ngspice.test    Batch runs and the reading of their figures
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::ngspice

set scratch [file join $root build test ngspice]
file delete -force $scratch
file mkdir $scratch

proc parse {args} {
    ossamux::ngspice::parse [join $args \n]\n
}

# A divider deck of no kit device that prints half of its supply
proc divider {supply} {
    return [join [list "* divider" "v1 top 0 $supply" "r1 top mid 1k" "r2 mid 0 1k" \
        ".control" "set num_threads=1" "op" "let half = v(mid)" "print half" ".endc" ".end"] \n]\n
}

# Runs a script with OSSAMUX_WORKERS set to a value, or unset when value is {}
proc with_workers {value script} {
    set saved [expr {[info exists ::env(OSSAMUX_WORKERS)] ? $::env(OSSAMUX_WORKERS) : ""}]
    if {$value eq ""} {
        unset -nocomplain ::env(OSSAMUX_WORKERS)
    } else {
        set ::env(OSSAMUX_WORKERS) $value
    }
    set status [catch {uplevel 1 $script} result]
    if {$saved eq ""} {
        unset -nocomplain ::env(OSSAMUX_WORKERS)
    } else {
        set ::env(OSSAMUX_WORKERS) $saved
    }
    return -code $status $result
}

# ----------------------------------------------------------------------------
# Reading figures
# ----------------------------------------------------------------------------

test ngspice-parse-figures {figure lines give their values, other lines are passed over} -body {
    dict get [parse "Circuit: * divider" "half = 9.000000e-01" "Note: no compatibility mode" \
        "delay = 1.5e-10 targ= 2.0e-09 trig= 1.85e-09"] figures
} -result {half 9.000000e-01 delay 1.5e-10}

test ngspice-parse-repeat {a figure printed twice keeps both values in order} -body {
    dict get [parse "a = 1" "a = 2"] figures
} -result {a {1 2}}

test ngspice-parse-samples {figures after a marker belong to that sample} -body {
    set result [parse "@sample 3" "a = 1.5" "@sample 1" "a = -2e-3"]
    list [dict get $result order] [dict get $result samples] [dict get $result figures]
} -result {{3 1} {3 {a 1.5} 1 {a -2e-3}} {}}

test ngspice-parse-empty-sample {a sample without figures is kept empty} -body {
    dict get [parse "@sample 2"] samples
} -result {2 {}}

foreach {name line} {
    error     "Error: no such device xq1"
    error-on  "doAnalyses: TRAN:  Timestep too small; time = 1e-9"
    fatal     "Fatal error in ngspice"
    meas      "meas tran delay when v(out)=0.9 failed!"
    aborted   "run simulation(s) aborted"
    model     "Error: could not find a valid modelname"
    subckt    "Unknown subckt: xq1 a b nothere"
    vector    "no such vector v(nowhere)"
} {
    test ngspice-parse-fault-$name "a run that printed '$line' fails, naming the line" -body {
        parse "a = 1" $line "b = 2"
    } -returnCodes error -result "line 2: '[string trim $line]'"
}

test ngspice-parse-bad-name {a figure whose name is not a plain word fails} -body {
    parse "v(mid) = 9.000000e-01"
} -returnCodes error -result {line 1: 'v(mid)' is no figure name: 'v(mid) = 9.000000e-01'}

test ngspice-parse-nan {a figure that is not a number fails} -body {
    parse "a = nan"
} -returnCodes error -result {line 1: figure a is not a finite number: 'nan'}

test ngspice-parse-inf {a figure that is infinite fails} -body {
    parse "a = 1e999" "b = inf"
} -returnCodes error -match glob -result {line 2: figure b is not a finite number*}

test ngspice-parse-garbled {a figure with a garbled value fails} -body {
    parse "a = 1.2.3"
} -returnCodes error -result {line 1: figure a is not a finite number: '1.2.3'}

test ngspice-parse-empty-value {a figure with no value fails} -body {
    parse "a ="
} -returnCodes error -result {line 1: figure a is not a finite number: ''}

test ngspice-parse-trailer {a figure followed by words other than fields fails} -body {
    parse "a = 1.0 volts"
} -returnCodes error -result {line 1: figure a is followed by 'volts'}

test ngspice-parse-marker-garbled {a sample marker that is no number fails} -body {
    parse "@sample x1"
} -returnCodes error -result {line 1: sample marker 'x1' is not a whole number}

test ngspice-parse-marker-twice {a sample given twice fails} -body {
    parse "@sample 1" "a = 1" "@sample 1" "a = 2"
} -returnCodes error -result {line 3: sample 1 is given twice}

test ngspice-figures-present {named figures are returned} -body {
    ossamux::ngspice::figures [parse "a = 1" "b = 2"] {b a}
} -result {b 2 a 1}

test ngspice-figures-missing {a missing figure fails, naming it} -body {
    ossamux::ngspice::figures [parse "a = 1"] {a b}
} -returnCodes error -result {figure b is missing}

# ----------------------------------------------------------------------------
# Workers
# ----------------------------------------------------------------------------

test ngspice-workers-given {OSSAMUX_WORKERS sets the worker count} -body {
    with_workers 3 {ossamux::ngspice::workers}
} -result 3

test ngspice-workers-cores {without OSSAMUX_WORKERS there is one worker for each core} -body {
    expr {[with_workers "" {ossamux::ngspice::workers}] == [exec nproc]}
} -result 1

test ngspice-workers-zero {a worker count of 0 is refused} -body {
    with_workers 0 {ossamux::ngspice::workers}
} -returnCodes error -result {OSSAMUX_WORKERS must be a whole number above 0, not '0'}

test ngspice-workers-garbled {a worker count that is no number is refused} -body {
    with_workers two {ossamux::ngspice::workers}
} -returnCodes error -result {OSSAMUX_WORKERS must be a whole number above 0, not 'two'}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

test ngspice-run-two {two jobs on two workers give their own figures, in their own folders} -body {
    set folder [file join $scratch two]
    set results [ossamux::ngspice::run $folder [list low [divider 1.0] high [divider 3.0]] -workers 2]
    list [format %.4f [dict get $results low figures half]] \
         [format %.4f [dict get $results high figures half]] \
         [file tail [file dirname [dict get $results low log]]] \
         [file tail [file dirname [dict get $results high log]]] \
         [file exists [file join $folder worker_0 .spiceinit]]
} -result {0.5000 1.5000 worker_0 worker_1 1}

test ngspice-run-queue {more jobs than workers are queued, and each worker takes the next} -body {
    set jobs {}
    foreach k {1 2 3 4 5} {
        lappend jobs job_$k [divider [expr {2 * $k}]]
    }
    set results [ossamux::ngspice::run [file join $scratch queue] $jobs -workers 2]
    lmap k {1 2 3 4 5} {format %.3f [dict get $results job_$k figures half]}
} -result {1.000 2.000 3.000 4.000 5.000}

test ngspice-run-failure {a job with an unknown subcircuit fails, naming the job and its log} -body {
    set bad "* bad\nx1 a 0 nothere\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    ossamux::ngspice::run [file join $scratch failure] [list good [divider 1.0] bad $bad] -workers 2
} -returnCodes error -match glob -result {bad: *worker_*/bad.log*}

test ngspice-run-every-failure {every failed job is named} -body {
    set bad "* bad\nx1 a 0 nothere\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    catch {ossamux::ngspice::run [file join $scratch failures] [list first $bad second $bad] -workers 1} message
    list [regexp {(^|\n)first: } $message] [regexp {\nsecond: } $message]
} -result {1 1}

test ngspice-run-missing-program {a missing ngspice fails the run} -body {
    set saved $ossamux::ngspice::program
    set ossamux::ngspice::program ngspice-not-installed
    set status [catch {ossamux::ngspice::run [file join $scratch missing] [list a [divider 1.0]]} message]
    set ossamux::ngspice::program $saved
    list $status $message
} -result {1 {ngspice-not-installed is not on PATH}}

test ngspice-run-odd-jobs {jobs that are not name and deck pairs are refused} -body {
    ossamux::ngspice::run [file join $scratch odd] [list a]
} -returnCodes error -result {jobs must be pairs of a name and a deck}

test ngspice-run-no-jobs {no jobs are refused} -body {
    ossamux::ngspice::run [file join $scratch none] {}
} -returnCodes error -result {jobs must be pairs of a name and a deck}

test ngspice-run-twice {a job name given twice is refused} -body {
    ossamux::ngspice::run [file join $scratch twice] [list a [divider 1.0] a [divider 2.0]]
} -returnCodes error -result {job name 'a' is not a plain file name or is given twice}

test ngspice-run-path-name {a job name that is a path is refused} -body {
    ossamux::ngspice::run [file join $scratch path] [list ../a [divider 1.0]]
} -returnCodes error -result {job name '../a' is not a plain file name or is given twice}

test ngspice-run-bad-workers {a worker count of 0 after the default is refused} -body {
    ossamux::ngspice::run [file join $scratch workers] [list a [divider 1.0]] -workers -1
} -returnCodes error -result {worker count must be a whole number above 0, not '-1'}

test ngspice-run-unknown-option {an unknown option is refused} -body {
    ossamux::ngspice::run [file join $scratch option] [list a [divider 1.0]] -threads 2
} -returnCodes error -result {unknown option '-threads', known: -workers}

cleanupTests
