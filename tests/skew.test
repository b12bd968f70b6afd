# ----------------------------------------------------------------------------
# skew.test    Crossings, verdicts and decks of the skew bench
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::skew

set scratch [file join $root build test skew]
file mkdir $scratch

proc write {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

test skew-crossing-rise {a rising crossing is interpolated between samples} -body {
    ossamux::skew::crossing {0 1 2 3} {0 0.4 1.2 1.8} 0.8 rise
} -result 1.5

test skew-crossing-fall {a falling crossing ignores the rising one before it} -body {
    ossamux::skew::crossing {0 1 2 3 4} {0 1.8 1.8 0 0} 0.9 fall
} -result 2.5

test skew-crossing-after {only crossings after the given time count} -body {
    ossamux::skew::crossing {0 1 2 3 4 5} {0 1.8 0 0 1.8 1.8} 0.9 rise 1.5
} -result 3.5

test skew-crossing-none {a waveform that never crosses fails} -body {
    ossamux::skew::crossing {0 1 2} {0 0.5 0.8} 0.9 rise
} -returnCodes error -match glob -result {no rise crossing*}

test skew-crossing-wrong-way {a crossing in the other direction is not taken} -body {
    ossamux::skew::crossing {0 1 2} {1.8 1.0 0} 0.9 rise
} -returnCodes error -match glob -result {no rise crossing*}

test skew-crossing-empty {no samples fail} -body {
    ossamux::skew::crossing {} {} 0.9 rise
} -returnCodes error -match glob -result {too few samples*}

test skew-crossing-unequal {times and values of unequal length fail} -body {
    ossamux::skew::crossing {0 1 2} {0 1.8} 0.9 rise
} -returnCodes error -match glob -result {3 times against 2 values}

test skew-crossing-garbled {a value that is no number fails} -body {
    ossamux::skew::crossing {0 1 2} {0 x1.8 1.8} 0.9 rise
} -returnCodes error -match glob -result {'x1.8' is not a number}

test skew-crossing-direction {a direction other than rise or fall fails} -body {
    ossamux::skew::crossing {0 1} {0 1.8} 0.9 up
} -returnCodes error -match glob -result {direction must be*}

# ----------------------------------------------------------------------------
# Worst value
# ----------------------------------------------------------------------------

test skew-worst-negative-first {the greater magnitude wins when it comes first} -body {
    ossamux::skew::worst {-30.0 20.0}
} -result -30.0

test skew-worst-negative-last {the greater magnitude wins when it comes last} -body {
    ossamux::skew::worst {20.0 -30.0}
} -result -30.0

test skew-worst-positive {a positive worst keeps its sign, in both orders} -body {
    list [ossamux::skew::worst {30.0 -20.0}] [ossamux::skew::worst {-20.0 30.0}]
} -result {30.0 30.0}

test skew-worst-past-limit {a value just past the limit beats one at it} -body {
    ossamux::skew::worst {-150.0 150.1 12.0}
} -result 150.1

test skew-worst-tie {of two equal magnitudes the first is kept, in both orders} -body {
    list [ossamux::skew::worst {-30.0 30.0}] [ossamux::skew::worst {30.0 -30.0}]
} -result {-30.0 30.0}

test skew-worst-empty {no values fail} -body {
    ossamux::skew::worst {}
} -returnCodes error -result {no values to pick from}

test skew-worst-garbled {a value that is no number fails} -body {
    ossamux::skew::worst {12.0 nan? 3.0}
} -returnCodes error -result {'nan?' is not a number}

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

test skew-verdict-pass {skews inside the limit, en first at turn-off} -body {
    ossamux::skew::verdict {rising 20.0 falling -40.0} 150
} -result {}

test skew-verdict-at-limit {a skew of exactly the limit passes} -body {
    ossamux::skew::verdict {rising -150.0 falling -150.0} 150
} -result {}

test skew-verdict-past-limit {a skew just past the limit fails, on either edge} -body {
    list [llength [ossamux::skew::verdict {rising 150.1 falling -10.0} 150]] \
         [llength [ossamux::skew::verdict {rising 10.0 falling -150.1} 150]]
} -result {1 1}

test skew-verdict-turn-off-order {en after en_b at turn-off fails} -body {
    ossamux::skew::verdict {rising -10.0 falling 0.5} 150
} -result {{falling sel: en 0.5 ps after en_b}}

test skew-verdict-turn-on-order {en after en_b at turn-on is allowed} -body {
    ossamux::skew::verdict {rising 30.0 falling -30.0} 150
} -result {}

test skew-verdict-empty {no skews fail} -body {
    ossamux::skew::verdict {} 150
} -returnCodes error -result {no skews to judge}

test skew-verdict-garbled {a skew that is no number fails} -body {
    ossamux::skew::verdict {rising 12.0 falling --} 150
} -returnCodes error -match glob -result {skew of the falling edge is not a number*}

# ----------------------------------------------------------------------------
# Body trail
# ----------------------------------------------------------------------------

# One corner's trails, ben and ben_b at the rising then the falling edge
proc trails {rising_ben rising_ben_b falling_ben falling_ben_b} {
    dict create \
        rising  [dict create ben_trail_ps $rising_ben ben_b_trail_ps $rising_ben_b] \
        falling [dict create ben_trail_ps $falling_ben ben_b_trail_ps $falling_ben_b]
}

test skew-trail-pass {bodies that trail at both edges pass} -body {
    ossamux::skew::trail_verdict [trails 77.6 35.6 69.3 21.4]
} -result {}

test skew-trail-little {a trail of 0.1 ps passes, at each edge} -body {
    ossamux::skew::trail_verdict [trails 0.1 0.1 0.1 0.1]
} -result {}

test skew-trail-leads-rising {ben leading en at the rising edge fails} -body {
    ossamux::skew::trail_verdict [trails -0.1 30.0 30.0 30.0]
} -result {{rising sel: ben trails en by -0.1 ps, not above 0}}

test skew-trail-leads-falling {ben_b leading en_b at the falling edge fails} -body {
    ossamux::skew::trail_verdict [trails 30.0 30.0 30.0 -0.1]
} -result {{falling sel: ben_b trails en_b by -0.1 ps, not above 0}}

test skew-trail-leads-each {each body leading alone fails, at each edge} -body {
    list [llength [ossamux::skew::trail_verdict [trails -0.1 30.0 30.0 30.0]]] \
         [llength [ossamux::skew::trail_verdict [trails 30.0 -0.1 30.0 30.0]]] \
         [llength [ossamux::skew::trail_verdict [trails 30.0 30.0 -0.1 30.0]]] \
         [llength [ossamux::skew::trail_verdict [trails 30.0 30.0 30.0 -0.1]]]
} -result {1 1 1 1}

test skew-trail-tie {a body crossing with its gate phase fails} -body {
    ossamux::skew::trail_verdict [trails 30.0 0.0 30.0 30.0]
} -result {{rising sel: ben_b trails en_b by 0.0 ps, not above 0}}

test skew-trail-both {two leading bodies give two lines} -body {
    llength [ossamux::skew::trail_verdict [trails -5.0 30.0 30.0 -2.0]]
} -result 2

test skew-trail-missing {a corner without the ben_b trail of one edge fails} -body {
    set figures [trails 30.0 30.0 30.0 30.0]
    dict unset figures falling ben_b_trail_ps
    ossamux::skew::trail_verdict $figures
} -returnCodes error -result {no ben_b trail at the falling edge}

test skew-trail-missing-edge {a corner without the falling edge fails} -body {
    ossamux::skew::trail_verdict [dict remove [trails 30.0 30.0 30.0 30.0] falling]
} -returnCodes error -result {no ben trail at the falling edge}

test skew-trail-plain {figures of the plain gate carry no trail and fail} -body {
    ossamux::skew::trail_verdict {rising {skew_ps -12.0} falling {skew_ps -20.0}}
} -returnCodes error -result {no ben trail at the rising edge}

test skew-trail-garbled {a trail that is no number fails} -body {
    ossamux::skew::trail_verdict [trails 30.0 30.0 -- 30.0]
} -returnCodes error -result {ben trail at the falling edge is not a number: '--'}

test skew-least-trail-order {the least trail wins in both orders} -body {
    list [ossamux::skew::least_trail {{tt rising ben} 35.6 {tt falling ben_b} 21.4}] \
         [ossamux::skew::least_trail {{tt falling ben_b} 21.4 {tt rising ben} 35.6}]
} -result {{{tt falling ben_b} 21.4} {{tt falling ben_b} 21.4}}

test skew-least-trail-negative {a leading body is the least, in both orders} -body {
    list [lindex [ossamux::skew::least_trail {a -0.5 b 0.1 c 40.0}] 0] \
         [lindex [ossamux::skew::least_trail {c 40.0 b 0.1 a -0.5}] 0]
} -result {a a}

test skew-least-trail-empty {no trails fail} -body {
    ossamux::skew::least_trail {}
} -returnCodes error -result {no trails to pick from}

test skew-least-trail-garbled {a trail that is no number fails} -body {
    ossamux::skew::least_trail {a 3.0 b n/a}
} -returnCodes error -result {trail of b is not a number: 'n/a'}

# ----------------------------------------------------------------------------
# Figures from measures and waveforms
# ----------------------------------------------------------------------------

# meas values of one corner of the bulk gate, delays in s from sel at
# each edge: en, en_b, ben, ben_b
proc sample {} {
    set values [dict create sel_rising 1.1e-9 sel_falling 6.1e-9]
    foreach {edge start delays} {
        rising  1.1e-9 {en 250e-12 en_b 220e-12 ben 300e-12 ben_b 260e-12}
        falling 6.1e-9 {en 200e-12 en_b 230e-12 ben 215e-12 ben_b 290e-12}
    } {
        foreach {net delay} $delays {
            foreach {tag offset} {10 -50e-12 50 0 90 50e-12} {
                dict set values ${net}_${edge}_$tag [expr {$start + $delay + $offset}]
            }
        }
    }
    return $values
}

# the same without the body phases
proc plain_sample {} {
    dict filter [sample] script {name value} {expr {![string match ben* $name]}}
}

proc rounded {figures edge names} {
    lmap name $names {format %.1f [dict get $figures $edge $name]}
}

test skew-figures-sign {en after en_b gives a positive skew} -body {
    set figures [ossamux::skew::figures bulk [sample]]
    list {*}[rounded $figures rising {skew_ps en_ps en_edge_ps}] \
         {*}[rounded $figures falling {skew_ps en_ps}]
} -result {30.0 250.0 100.0 -30.0 200.0}

test skew-figures-trail {each body trail is taken against its own gate phase, at each edge} -body {
    set figures [ossamux::skew::figures bulk [sample]]
    list {*}[rounded $figures rising {ben_trail_ps ben_b_trail_ps}] \
         {*}[rounded $figures falling {ben_trail_ps ben_b_trail_ps}]
} -result {50.0 40.0 15.0 60.0}

test skew-figures-leading {a body phase that crosses before its gate phase fails the verdict} -body {
    set values [sample]
    dict set values ben_falling_50 [expr {6.1e-9 + 190e-12}]
    set figures [ossamux::skew::figures bulk $values]
    ossamux::skew::trail_verdict $figures
} -result {{falling sel: ben trails en by -10.0 ps, not above 0}}

test skew-figures-little {a body phase 0.5 ps after its gate phase passes the verdict} -body {
    set values [sample]
    dict set values ben_b_rising_50 [expr {1.1e-9 + 220.5e-12}]
    set figures [ossamux::skew::figures bulk $values]
    list [rounded $figures rising ben_b_trail_ps] [ossamux::skew::trail_verdict $figures]
} -result {0.5 {}}

test skew-figures-missing {a missing body measure fails} -body {
    ossamux::skew::figures bulk [dict remove [sample] ben_b_falling_50]
} -returnCodes error -result {measure ben_b_falling_50 is missing}

test skew-figures-garbled {a body measure that is no number fails} -body {
    set values [sample]
    dict set values ben_rising_50 failed
    ossamux::skew::figures bulk $values
} -returnCodes error -result {measure ben_rising_50 is not a number: 'failed'}

test skew-figures-plain {the plain gate has no body phases and no trails} -body {
    set figures [ossamux::skew::figures plain [plain_sample]]
    list [dict exists $figures rising ben_trail_ps] [rounded $figures rising skew_ps]
} -result {0 30.0}

test skew-figures-kind {an unknown gate fails} -body {
    ossamux::skew::figures mixed [sample]
} -returnCodes error -result {gate must be bulk or plain, not 'mixed'}

test skew-names {the bulk gate measures the body phases, the plain gate does not} -body {
    set bulk [ossamux::skew::names bulk]
    set plain [ossamux::skew::names plain]
    list [llength $bulk] [expr {"ben_b_falling_90" in $bulk}] \
         [llength $plain] [expr {"ben_rising_50" in $plain}]
} -result {26 1 14 0}

test skew-phases {driver outputs of each gate} -body {
    list [ossamux::skew::phases bulk] [ossamux::skew::phases plain]
} -result {{en en_b ben ben_b} {en en_b}}

test skew-measures-parse {printed measures are read by name} -body {
    ossamux::skew::measures [ossamux::ngspice::parse "sel_rising          =  1.100000e-09\nother = 3\nNote: Simulation executed from .control section \n"] sel_rising
} -result {sel_rising 1.100000e-09}

test skew-measures-missing {a measure that was not printed fails} -body {
    ossamux::skew::measures [ossamux::ngspice::parse "sel_rising = 1.1e-09\nNote: Simulation executed from .control section \n"] {sel_rising ben_rising_50}
} -returnCodes error -result {figure ben_rising_50 is missing}

test skew-measures-garbled {a measure printed as no number fails} -body {
    ossamux::skew::measures [ossamux::ngspice::parse "ben_b_rising_50 = failed\n"] ben_b_rising_50
} -returnCodes error -match glob -result {*figure ben_b_rising_50 is not a finite number: 'failed'}

test skew-measures-twice {a measure printed twice fails} -body {
    ossamux::skew::measures [ossamux::ngspice::parse "sel_rising = 1.1e-09\nsel_rising = 1.2e-09\nNote: Simulation executed from .control section \n"] sel_rising
} -returnCodes error -result {measure sel_rising is printed 2 times}

test skew-waveform-read {a wrdata file is read by column name} -body {
    set path [write good.txt " time v(sel)\n 0.0 0.0\n 1e-12 0.9\n"]
    dict get [ossamux::skew::waveform $path] v(sel)
} -result {0.0 0.9}

test skew-waveform-garbled {a sample that is no number fails} -body {
    set path [write garbled.txt " time v(sel)\n 0.0 0.0\n 1e-12 n/a\n"]
    ossamux::skew::waveform $path
} -returnCodes error -match glob -result {*'n/a' is not a number}

test skew-waveform-short-line {a line with a value missing fails} -body {
    set path [write short.txt " time v(sel) v(en)\n 0.0 0.0 0.0\n 1e-12 0.9\n"]
    ossamux::skew::waveform $path
} -returnCodes error -match glob -result {*2 values under 3 names}

test skew-waveform-missing {a missing waveform file fails} -body {
    ossamux::skew::waveform [file join $scratch no_such_wave.txt]
} -returnCodes error -match glob -result {*cannot be read}

# Bulk gate waveform: en 200 ps before en_b at both edges, ben 400 ps after
# en and ben_b 200 ps after en_b
proc edges {name {columns {sel en en_b ben ben_b}}} {
    set lines [list " time [lmap column $columns {string cat v( $column )}]"]
    foreach {t sel en en_b ben ben_b} {
        0       0.0 0.0 1.8 0.0 1.8
        1e-9    0.0 0.0 1.8 0.0 1.8
        1.2e-9  1.8 0.0 1.8 0.0 1.8
        1.4e-9  1.8 1.8 1.8 0.0 1.8
        1.6e-9  1.8 1.8 0.0 0.0 1.8
        1.8e-9  1.8 1.8 0.0 1.8 0.0
        6e-9    1.8 1.8 0.0 1.8 0.0
        6.2e-9  0.0 1.8 0.0 1.8 0.0
        6.4e-9  0.0 0.0 0.0 1.8 0.0
        6.6e-9  0.0 0.0 1.8 1.8 0.0
        6.8e-9  0.0 0.0 1.8 0.0 1.8
    } {
        set row [dict create sel $sel en $en en_b $en_b ben $ben ben_b $ben_b]
        lappend lines " $t [lmap column $columns {dict get $row $column}]"
    }
    return [write $name [join $lines \n]\n]
}

test skew-waveform-crossings {skews and trails found from a waveform keep their sense} -body {
    set figures [ossamux::skew::from_waveform bulk [edges edges.txt]]
    list {*}[rounded $figures rising {skew_ps ben_trail_ps ben_b_trail_ps}] \
         {*}[rounded $figures falling {skew_ps ben_trail_ps ben_b_trail_ps}]
} -result {-200.0 400.0 200.0 -200.0 400.0 200.0}

test skew-waveform-plain {a plain waveform needs no body columns} -body {
    set figures [ossamux::skew::from_waveform plain [edges plain.txt {sel en en_b}]]
    list [rounded $figures falling skew_ps] [dict exists $figures falling ben_trail_ps]
} -result {-200.0 0}

test skew-waveform-no-body {a bulk waveform without ben_b fails} -body {
    ossamux::skew::from_waveform bulk [edges no_body.txt {sel en en_b ben}]
} -returnCodes error -match glob -result {*has no column v(ben_b)}

test skew-wave-file {the waveform lies beside the run's log} -body {
    ossamux::skew::wave_file {figures {} log /runs/worker_2/bulk_tt_wave.log} bulk_tt_wave
} -result /runs/worker_2/bulk_tt_wave.txt

test skew-simulate-missing {a deck that is not there fails before any run} -body {
    ossamux::skew::simulate [file join $scratch runs] [list [file join $scratch no_such.sp]]
} -returnCodes error -match glob -result {deck * cannot be read}

test skew-simulate-workers {the default worker count is OSSAMUX_WORKERS, as in mc and bench} -body {
    set decks {}
    foreach name {first second} {
        lappend decks [write $name.sp "* $name\nv1 top 0 1\nr1 top 0 1k\n.control\nset num_threads=1\nop\nlet amps = -i(v1)\nprint amps\n.endc\n.end\n"]
    }
    set saved [expr {[info exists ::env(OSSAMUX_WORKERS)] ? $::env(OSSAMUX_WORKERS) : ""}]
    set ::env(OSSAMUX_WORKERS) 1
    set status [catch {ossamux::skew::simulate [file join $scratch workers] $decks} message]
    if {$saved eq ""} {
        unset ::env(OSSAMUX_WORKERS)
    } else {
        set ::env(OSSAMUX_WORKERS) $saved
    }
    list $status [lsort [glob -nocomplain -tails -directory [file join $scratch workers] worker_*]]
} -result {0 worker_0}

# ----------------------------------------------------------------------------
# Ports and decks
# ----------------------------------------------------------------------------

set cases [file join $root tests cases]
set driver       [file join $cases skew_gate_driver.spice]
set load         [file join $cases skew_tg_switch.spice]
set plain_driver [file join $cases skew_plain_driver.spice]
set plain_load   [file join $cases skew_plain_switch.spice]

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

test skew-ports-continued {ports carried onto a + line are read} -body {
    ossamux::skew::ports $load tg_switch
} -result {in out en en_b ben ben_b vdd vss}

test skew-ports-parameters {parameters after the ports are left out} -body {
    ossamux::skew::ports [write params.spice ".subckt cell a b params: w=1\n.ends\n"] cell
} -result {a b}

test skew-ports-no-cell {a netlist without the cell fails} -body {
    ossamux::skew::ports $plain_driver gate_driver
} -returnCodes error -match glob -result {*holds no subcircuit gate_driver}

test skew-ports-missing-file {a missing netlist fails} -body {
    ossamux::skew::ports [file join $scratch none.spice] gate_driver
} -returnCodes error -match glob -result {netlist * cannot be read}

test skew-deck-bulk {the bulk deck wires the body phases and measures them against sel} -body {
    set path [ossamux::skew::deck tt bulk $driver $load [file join $scratch decks] meas]
    set text [slurp $path]
    list [file tail $path] \
         [regexp {\nxdriver sel en en_b ben ben_b vdd vss gate_driver\n} $text] \
         [regexp {\nxswitch in out en en_b ben ben_b vdd vss tg_switch\n} $text] \
         [regexp {meas tran ben_rising_50 when v\(ben\)=0.9 rise=1} $text] \
         [regexp {meas tran ben_b_rising_50 when v\(ben_b\)=0.9 fall=1} $text] \
         [regexp {meas tran ben_falling_10 when v\(ben\)=0.18 fall=1} $text] \
         [regexp {meas tran ben_b_falling_90 when v\(ben_b\)=1.62 rise=1} $text] \
         [regexp -all {meas tran } $text]
} -result {bulk_tt_meas.sp 1 1 1 1 1 1 26}

test skew-deck-plain {the plain deck uses the plain cells and no body phase} -body {
    set text [slurp [ossamux::skew::deck ss_cold plain $plain_driver $plain_load \
        [file join $scratch decks] meas]]
    list [regexp {\nxdriver sel en en_b vdd vss plain_driver\n} $text] \
         [regexp {\nxswitch in out en en_b vdd vss plain_switch\n} $text] \
         [regexp {ben} $text] [regexp -all {meas tran } $text]
} -result {1 1 0 14}

test skew-deck-wave {the wave deck writes every phase to a file named after it} -body {
    set text [slurp [ossamux::skew::deck tt bulk $driver $load [file join $scratch decks] wave]]
    regexp {wrdata bulk_tt_wave.txt v\(sel\) v\(en\) v\(en_b\) v\(ben\) v\(ben_b\)} $text
} -result 1

test skew-deck-old-ports {a gate_driver with the old ports is refused} -body {
    regsub {sel en en_b ben ben_b vdd vss} [slurp $driver] {sel en en_b vdd vss} text
    ossamux::skew::deck tt bulk [write old_driver.spice $text] $load $scratch meas
} -returnCodes error -match glob -result {*gate_driver has ports {sel en en_b vdd vss}, the bench expects {sel en en_b ben ben_b vdd vss}}

test skew-deck-port-order {a tg_switch with ben and ben_b swapped is refused} -body {
    regsub {\+ ben ben_b} [slurp $load] {+ ben_b ben} text
    ossamux::skew::deck tt bulk $driver [write swapped_switch.spice $text] $scratch meas
} -returnCodes error -match glob -result {*tg_switch has ports {in out en en_b ben_b ben vdd vss}*}

test skew-deck-wrong-cell {the plain driver given for the bulk gate is refused} -body {
    ossamux::skew::deck tt bulk $plain_driver $load $scratch meas
} -returnCodes error -match glob -result {*holds no subcircuit gate_driver}

test skew-deck-kind {an unknown gate fails} -body {
    ossamux::skew::deck tt mixed $driver $load $scratch meas
} -returnCodes error -result {gate must be bulk or plain, not 'mixed'}

test skew-deck-style {an unknown deck style fails} -body {
    ossamux::skew::deck tt bulk $driver $load $scratch log
} -returnCodes error -result {deck style must be meas or wave, not 'log'}

test skew-deck-corner {an unknown corner fails} -body {
    ossamux::skew::deck ss_warm bulk $driver $load $scratch meas
} -returnCodes error -match glob -result {unknown corner 'ss_warm'*}

test skew-deck-missing-netlist {a missing driver netlist fails} -body {
    ossamux::skew::deck tt bulk [file join $scratch no_such_driver.spice] $load $scratch meas
} -returnCodes error -match glob -result {netlist * cannot be read}

test skew-deck-ss-cold {ss_cold reads the high resistance and capacitance files} -body {
    set text [slurp [ossamux::skew::deck ss_cold bulk $driver $load $scratch meas]]
    list [regexp {sky130.lib.spice ss\n} $text] [regexp {parameters_res_high} $text] \
         [regexp {parameters_cap_high} $text] [regexp {num_threads=1} $text]
} -result {1 1 1 1}

# ----------------------------------------------------------------------------
# Gate groups of the extracted channel
# ----------------------------------------------------------------------------

set channel [file join $cases skew_plain_channel.spice]

test skew-groups-classify {main and dummy gates are told apart, edges and driver left out} -body {
    set groups [ossamux::skew::gate_groups $channel plain_channel]
    list [dict get $groups main_n] [dict get $groups dummy_n] \
         [dict get $groups main_p] [dict get $groups dummy_p]
} -result {{en__a_1t2 en__a_1t7} en_b__a_9t1 en_b__a_9t3 en__a_1t9}

test skew-groups-missing-group {a channel without a pfet dummy fails} -body {
    regsub -line {^X4 .*$} [slurp $channel] {} text
    ossamux::skew::gate_groups [write no_dummy.spice $text] plain_channel
} -returnCodes error -match glob -result {*no dummy_p device found}

test skew-groups-wrong-phase {a main nfet on en_b fails} -body {
    regsub {X0 in__1 en__a_1t2} [slurp $channel] {X0 in__1 en_b__a_1t2} text
    ossamux::skew::gate_groups [write wrong_phase.spice $text] plain_channel
} -returnCodes error -match glob -result {*X0 is a main_n device with its gate on en_b}

test skew-groups-garbled {a device line with too few fields fails} -body {
    regsub -line {^X3 .*$} [slurp $channel] {X3 in__7 en_b__a_9t3} text
    ossamux::skew::gate_groups [write garbled.spice $text] plain_channel
} -returnCodes error -match glob -result {*too few fields}

test skew-groups-old-name {the channel under its old name is not found} -body {
    ossamux::skew::gate_groups $channel mux_channel
} -returnCodes error -match glob -result {*holds no subcircuit mux_channel}

test skew-groups-missing-file {a missing netlist fails} -body {
    ossamux::skew::gate_groups [file join $scratch none.spice] plain_channel
} -returnCodes error -match glob -result {*cannot be read}

test skew-spread-order {least, greatest and mean do not depend on order} -body {
    list [ossamux::skew::spread {3 1 2}] [ossamux::skew::spread {1 2 3}] [ossamux::skew::spread {2 3 1}]
} -result {{1 3 2.0} {1 3 2.0} {1 3 2.0}}

test skew-spread-empty {no values fail} -body {
    ossamux::skew::spread {}
} -returnCodes error -match glob -result {no values*}

test skew-spread-garbled {a value that is no number fails} -body {
    ossamux::skew::spread {1 two 3}
} -returnCodes error -match glob -result {'two' is not a number}

test skew-channel-sense {a main nfet later than its dummy gives a positive skew} -body {
    set gates {main_n {a b} dummy_n c main_p d dummy_p e}
    set values {sel_rising 1e-9 sel_falling 6e-9
        g_main_n_0_rising 1.30e-9 g_main_n_1_rising 1.32e-9 g_dummy_n_0_rising 1.21e-9
        g_main_p_0_rising 1.25e-9 g_dummy_p_0_rising 1.40e-9
        g_main_n_0_falling 6.20e-9 g_main_n_1_falling 6.20e-9 g_dummy_n_0_falling 6.35e-9
        g_main_p_0_falling 6.30e-9 g_dummy_p_0_falling 6.10e-9}
    set figures [ossamux::skew::channel_figures $values $gates]
    list {*}[rounded $figures rising {nfet_dummy_ps nfet_pfet_ps pfet_dummy_ps}] \
         {*}[rounded $figures falling {nfet_dummy_ps pfet_dummy_ps}]
} -result {100.0 60.0 -150.0 -150.0 200.0}

test skew-channel-missing-measure {a gate measure that is missing fails} -body {
    set gates {main_n a dummy_n c main_p d dummy_p e}
    set values {sel_rising 1e-9 sel_falling 6e-9 g_main_n_0_rising 1.3e-9}
    ossamux::skew::channel_figures $values $gates
} -returnCodes error -result {measure g_dummy_n_0_rising is missing}

test skew-channel-deck {the channel deck measures every gate on its own phase} -body {
    set gates [ossamux::skew::gate_groups $channel plain_channel]
    set path [ossamux::skew::channel_deck tt $channel plain_channel $gates [file join $scratch channel]]
    set text [slurp $path]
    list [file tail $path] \
         [regexp {\nxchannel in out sel vdd vss plain_channel\n} $text] \
         [regexp -all {meas tran g_} $text] \
         [regexp {g_main_n_1_falling when v\(xchannel.en__a_1t7\)=0.9 fall=1} $text] \
         [regexp {g_dummy_n_0_falling when v\(xchannel.en_b__a_9t1\)=0.9 rise=1} $text] \
         [regexp {num_threads=1} $text]
} -result {plain_channel_tt_meas.sp 1 10 1 1 1}

test skew-channel-deck-ports {a channel whose ports differ is refused} -body {
    regsub {in out sel vdd vss} [slurp $channel] {in out sel en en_b vdd vss} text
    set path [write wide_channel.spice $text]
    ossamux::skew::channel_deck tt $path plain_channel \
        [ossamux::skew::gate_groups $path plain_channel] $scratch
} -returnCodes error -match glob -result {*plain_channel has ports {in out sel en en_b vdd vss}*}

test skew-deck-no-pdk {an unset PDK_ROOT fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set status [catch {ossamux::skew::channel_deck tt $channel plain_channel \
        [ossamux::skew::gate_groups $channel plain_channel] [file join $scratch nopdk]} message]
    set ::env(PDK_ROOT) $saved
    list $status $message
} -result {1 {PDK_ROOT is not set}}

# ----------------------------------------------------------------------------
# Swapped body phases, planted in a copy
# ----------------------------------------------------------------------------

test skew-body-phases-swapped {a driver whose ben and ben_b are swapped fails at tt} -body {
    set copy [file join $scratch swapped]
    file delete -force $copy
    file mkdir $copy
    foreach part {lib bin cells} {
        file copy [file join $root $part] [file join $copy $part]
    }
    exec patch -p1 -d $copy -i [file join $root tests cases body_phases_swapped.patch] 2>@1
    exec tclsh [file join $copy bin ossamux] netlist [file join $copy cells sizes.txt] \
        [file join $copy build cells]
    set deck [ossamux::skew::deck tt bulk [file join $copy build cells gate_driver.spice] \
        [file join $copy build cells tg_switch.spice] [file join $copy decks] meas]
    set failed [catch {
        set result [dict get [ossamux::skew::simulate [file join $copy runs] [list $deck] 1] \
            [file rootname [file tail $deck]]]
        set values [ossamux::skew::measures $result [ossamux::skew::names bulk]]
        set verdict [ossamux::skew::trail_verdict [ossamux::skew::figures bulk $values]]
    } message]
    expr {$failed || [llength $verdict] > 0}
} -result 1

cleanupTests
