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

set cases [file join $root tests cases]
set closing "Note: Simulation executed from .control section "

# Log of the given lines, closed as ngspice closes a run of a control block
proc parse {args} {
    ossamux::ngspice::parse [join [concat $args [list $::closing]] \n]\n
}

# Log of the given lines alone
proc parse_open {args} {
    ossamux::ngspice::parse [join $args \n]\n
}

proc captured {name} {
    set handle [open [file join $::cases $name.txt] r]
    set text [read $handle]
    close $handle
    return $text
}

# Runs one deck of tests/cases through the runner, as job NAME
proc deck_run {name} {
    set handle [open [file join $::cases ngspice_$name.sp] r]
    set text [read $handle]
    close $handle
    ossamux::ngspice::run [file join $::scratch decks $name] [list $name $text] -workers 1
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
    error       "Error: no such device xq1"
    error-on    "doAnalyses: TRAN:  Timestep too small; time = 1e-9"
    fatal       "Fatal error in ngspice"
    meas        "meas tran delay when v(out)=0.9 failed!"
    aborted     "run simulation(s) aborted"
    model       "Error: could not find a valid modelname"
    subckt      "Unknown subckt: xq1 a b nothere"
    vector      "no such vector v(nowhere)"
    source      "Warning: source stepping failed"
    dc-start    "DC solution failed -"
    tran-start  "Transient solution failed -"
    ac-op       "AC operating point failed -"
    interrupted "    Simulation interrupted due to error!"
    device      "Can't find device nosuch."
    iteration   "doAnalyses: iteration limit reached"
    converge    "Warning: non-convergence, node n is nan"
    dropped     "Warning: 'r1 a k' is not a valid resistor instance line, ignored!"
    redefined   "Warning: redefinition of .subckt s, ignored"
    continued   "Illegal continuation line: ignored."
} {
    test ngspice-parse-fault-$name "a run that printed '$line' fails, naming the line" -body {
        parse "a = 1" $line "b = 2"
    } -returnCodes error -result "line 2: '[string trim $line]'"
}

test ngspice-parse-gmin-recovered {a singular matrix that gmin stepping solves is no fault} -body {
    dict get [parse "Warning: singular matrix:  check node n" "" "Note: Starting dynamic gmin stepping" \
        "Note: Dynamic gmin stepping completed" "vn = 0.1"] figures
} -result {vn 0.1}

test ngspice-parse-source-recovered {failed gmin stepping that source stepping mends is no fault} -body {
    dict get [parse "Warning: Dynamic gmin stepping failed" "Warning: True gmin stepping failed" \
        "Note: Starting source stepping" "Note: Source stepping completed" "vn = 0.1"] figures
} -result {vn 0.1}

test ngspice-parse-gmin-then-source {failed gmin stepping followed by failed source stepping fails} -body {
    parse "Warning: Dynamic gmin stepping failed" "Warning: True gmin stepping failed" \
        "Note: Starting source stepping" "Warning: source stepping failed" \
        "Note: Transient op started" "Note: Transient op finished successfully" "vk = 0.5"
} -returnCodes error -result {line 4: 'Warning: source stepping failed'}

test ngspice-parse-bad-name {a figure whose name is not a plain word fails} -body {
    parse "v(mid) = 9.000000e-01"
} -returnCodes error -result {line 1: 'v(mid)' is no figure name: 'v(mid) = 9.000000e-01'}

test ngspice-parse-nan {a figure that is not a number fails} -body {
    parse "a = nan"
} -returnCodes error -result {line 1: figure a is not a finite number: 'nan'}

test ngspice-parse-inf {a figure that is infinite fails} -body {
    parse "a = 1" "b = inf"
} -returnCodes error -result {line 2: figure b is not a finite number: 'inf'}

test ngspice-parse-overflow {a figure past the range of a double fails} -body {
    parse "a = 1e308" "b = 1e999"
} -returnCodes error -result {line 2: figure b is not a finite number: '1e999'}

foreach {name value} {
    hex    0x10
    binary 0b101
    octal  010
} {
    test ngspice-parse-$name "a figure of '$value', which Tcl reads other than as decimal, fails" -body {
        parse "a = 1" "b = $value"
    } -returnCodes error -result "line 2: figure b is not a finite number: '$value'"
}

test ngspice-parse-garbled {a figure with a garbled value fails} -body {
    parse "a = 1.2.3"
} -returnCodes error -result {line 1: figure a is not a finite number: '1.2.3'}

test ngspice-parse-empty-value {a figure with no value fails} -body {
    parse "a ="
} -returnCodes error -result {line 1: figure a is not a finite number: ''}

test ngspice-parse-trailer {a figure followed by words other than fields fails} -body {
    parse "a = 1.0 volts"
} -returnCodes error -result {line 1: figure a is followed by 'volts'}

test ngspice-parse-two-equals {a figure with a second '=' fails} -body {
    parse "a = 1 = 2"
} -returnCodes error -result {line 1: figure a is followed by '= 2'}

test ngspice-parse-double-equals {a figure written with '==' fails} -body {
    parse "a == 1"
} -returnCodes error -result {line 1: figure a is not a finite number: '='}

test ngspice-parse-field-before-value {a name, a field and then '= value' fails, naming the line} -body {
    parse "b = 2" "name a=0 = 0.5"
} -returnCodes error -result {line 2: figure line not understood: 'name a=0 = 0.5'}

test ngspice-parse-field-no-value {a name followed by a field and no value fails} -body {
    parse "delay targ= 2.0e-09"
} -returnCodes error -result {line 1: figure line not understood: 'delay targ= 2.0e-09'}

test ngspice-parse-chatter {ngspice's own lines with '=' are passed over} -body {
    dict get [parse "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" \
        "doAnalyses: not found" "     Relative Threshold = 1e-3" "a = 1"] figures
} -result {a 1}

test ngspice-parse-quoted-name {an echo with quotes around the name alone fails, naming the line} -body {
    parse {"x = "0.5}
} -returnCodes error -result {line 1: figure line holds quotes: '"x = "0.5'}

test ngspice-parse-quoted-value {a value in quotes fails, naming the line} -body {
    parse {x = "0.5"}
} -returnCodes error -result {line 1: figure line holds quotes: 'x = "0.5"'}

test ngspice-figures-present {named figures are returned} -body {
    ossamux::ngspice::figures [parse "a = 1" "b = 2"] {b a}
} -result {b 2 a 1}

test ngspice-figures-missing {a missing figure fails, naming it} -body {
    ossamux::ngspice::figures [parse "a = 1"] {a b}
} -returnCodes error -result {figure b is missing}

# ----------------------------------------------------------------------------
# Fields of meas
# ----------------------------------------------------------------------------

test ngspice-fields-every {every field that meas prints is read past} -body {
    dict get [parse "m_min = 3.6e-01 at=  2.0e-09" "m_pp = 6.2e-01 from=  2.0e-09 to=  8.0e-09" \
        "m_max_at = 7.0e-09 with=  9.9e-01"] figures
} -result {m_min 3.6e-01 m_pp 6.2e-01 m_max_at 7.0e-09}

test ngspice-fields-nan {a meas field of nan fails, naming the line} -body {
    parse "a = 1" "delay = 1.5e-10 targ= nan trig= 1e-9"
} -returnCodes error -result {line 2: figure delay has targ= 'nan', not a finite number: 'delay = 1.5e-10 targ= nan trig= 1e-9'}

test ngspice-fields-inf {an infinite last field fails} -body {
    parse "delay = 1.5e-10 targ= 2e-9 trig= -inf"
} -returnCodes error -match glob -result {line 1: figure delay has trig= '-inf', not a finite number: *}

test ngspice-fields-garbled {a garbled field fails} -body {
    parse "m_avg = 0.87 from= 2.0e-09 to= 8.0.1e-09"
} -returnCodes error -match glob -result {line 1: figure m_avg has to= '8.0.1e-09', not a finite number: *}

test ngspice-fields-empty {a field with no value fails} -body {
    parse "m_max = 0.99 at="
} -returnCodes error -result {line 1: figure m_max has at= '', not a finite number: 'm_max = 0.99 at='}

test ngspice-fields-unknown {a field that meas does not print fails} -body {
    parse "a = 1.0 volts= 3"
} -returnCodes error -result {line 1: figure a is followed by 'volts= 3'}

# ----------------------------------------------------------------------------
# Ends of runs
# ----------------------------------------------------------------------------

test ngspice-end-empty {an empty log fails} -body {
    ossamux::ngspice::parse ""
} -returnCodes error -result {the log is empty}

test ngspice-end-blank {a log of blank lines fails} -body {
    ossamux::ngspice::parse "\n  \n\n"
} -returnCodes error -result {the log is empty}

test ngspice-end-missing {a log without ngspice's closing line fails, naming its last line} -body {
    parse_open "a = 1" "b = 2" "" ""
} -returnCodes error -result {line 2: the log ends before ngspice's closing line 'Note: Simulation executed from .control section': 'b = 2'}

test ngspice-end-cut {a captured log cut before its closing line fails} -body {
    set lines [split [string trimright [captured ngspice_op_recovered] \n] \n]
    ossamux::ngspice::parse [join [lrange $lines 0 end-1] \n]\n
} -returnCodes error -result {line 16: the log ends before ngspice's closing line 'Note: Simulation executed from .control section': 'vn = 0.1'}

test ngspice-end-without-space {the closing line is read without its trailing blank} -body {
    dict get [parse_open "a = 1" "Note: Simulation executed from .control section"] figures
} -result {a 1}

# ----------------------------------------------------------------------------
# Sample markers
# ----------------------------------------------------------------------------

test ngspice-marker-spaces {a marker with extra blanks around its number is read} -body {
    dict get [parse "@sample   3  " "a = 1"] samples
} -result {3 {a 1}}

test ngspice-marker-indented {an indented marker is read} -body {
    dict get [parse " @sample 3" "a = 1"] samples
} -result {3 {a 1}}

foreach {name marker} {
    plus  +3
    minus -3
    zero  0
    lead  03
} {
    test ngspice-marker-$name "a marker '@sample $marker' fails, naming the line" -body {
        parse "@sample 3" "a = 1" "@sample $marker" "a = 2"
    } -returnCodes error \
        -result "line 3: sample marker '$marker' is not written as a whole number above 0: '@sample $marker'"
}

foreach {name line} {
    word      "@sample 3 extra"
    figure    "@sample 3 a = 1"
    bare      "@sample"
    equals    "@sample=3"
    upper     "@SAMPLE 3"
    glued     "@sample3"
} {
    test ngspice-marker-$name "a marker line '$line' fails, naming the line" -body {
        parse "a = 1" $line
    } -returnCodes error -result "line 2: sample marker not understood: '$line'"
}

test ngspice-marker-float {a marker that echo printed as a float fails} -body {
    parse "@sample 1.23457E+06"
} -returnCodes error -result {line 1: sample marker '1.23457E+06' is not a whole number}

test ngspice-parse-marker-garbled {a sample marker that is no number fails} -body {
    parse "@sample x1"
} -returnCodes error -result {line 1: sample marker 'x1' is not a whole number}

test ngspice-parse-marker-twice {a sample given twice fails} -body {
    parse "@sample 1" "a = 1" "@sample 1" "a = 2"
} -returnCodes error -result {line 3: sample 1 is given twice}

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

# ----------------------------------------------------------------------------
# Captured runs
# ----------------------------------------------------------------------------

# Each log was captured from ngspice 45 as "ngspice -b DECK > LOG 2>&1" in a
# folder with the runner's .spiceinit. ngspice writes its warnings unbuffered,
# so they lead the log.
test ngspice-capture-op-recovered {a singular matrix solved by gmin stepping gives its figure} -body {
    dict get [ossamux::ngspice::parse [captured ngspice_op_recovered]] figures
} -result {vn 0.1}

test ngspice-capture-echo-split {an echo of a quoted name and then the value gives its figure} -body {
    dict get [ossamux::ngspice::parse [captured ngspice_echo_split]] figures
} -result {vk 0.5}

test ngspice-capture-meas {every meas form with fields gives its figure} -body {
    dict keys [dict get [ossamux::ngspice::parse [captured ngspice_meas]] figures]
} -result {m_trig m_when m_find m_min m_max m_pp m_avg m_rms m_integ m_min_at m_max_at}

test ngspice-deck-op-recovered {the recovered deck gives its figure through the runner} -body {
    dict get [deck_run op_recovered] op_recovered figures
} -result {vn 0.1}

test ngspice-deck-echo-split {the deck of a quoted name and a value gives its figure through the runner} -body {
    dict get [deck_run echo_split] echo_split figures
} -result {vk 0.5}

# ngspice exits 0 after each of these but the last
foreach {name fault} {
    op_floating   {line 18: 'Warning: source stepping failed'}
    op_unsolved   {line 6: 'Warning: source stepping failed'}
    tran_start    {line 6: 'Warning: source stepping failed'}
    timestep      {line 20: 'doAnalyses: TRAN:  Timestep too small; time = 1.501e-09, timestep = 1.25e-23: trouble with sw-instance s1'}
    hardcopy      {line 1: 'ERROR: (internal)  Can't find device nosuch.'}
    echo_quoted   {line 12: figure line holds quotes: '"vk = "0.5'}
    line_ignored  {line 2: 'Warning: 'r1 a k' is not a valid resistor instance line, ignored!'}
    model_missing {line 9: 'Error on line 4 or its substitute:'}
} {
    test ngspice-capture-[string map {_ -} $name] "the captured log of ngspice_$name.sp fails, naming the line" -body {
        ossamux::ngspice::parse [captured ngspice_$name]
    } -returnCodes error -result $fault

    if {$name eq "model_missing"} {
        continue
    }
    test ngspice-deck-[string map {_ -} $name] "ngspice_$name.sp fails through the runner, naming the job, the line and the log" -body {
        deck_run $name
    } -returnCodes error -result "$name: $fault (see [file join $scratch decks $name worker_0 $name.log])"
}

test ngspice-deck-model-missing {a deck whose model is missing fails through ngspice's exit status} -body {
    deck_run model_missing
} -returnCodes error -match glob -result {model_missing: ngspice exited with an error (*), see */decks/model_missing/worker_0/model_missing.log}

cleanupTests
