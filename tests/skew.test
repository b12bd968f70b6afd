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

test skew-trail-none {figures without any trail fail} -body {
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

# meas values of one corner, delays in s from sel at each edge: en, en_b,
# ben, ben_b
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

proc rounded {figures edge names} {
    lmap name $names {format %.1f [dict get $figures $edge $name]}
}

test skew-figures-sign {en after en_b gives a positive skew} -body {
    set figures [ossamux::skew::figures [sample]]
    list {*}[rounded $figures rising {skew_ps en_ps en_edge_ps}] \
         {*}[rounded $figures falling {skew_ps en_ps}]
} -result {30.0 250.0 100.0 -30.0 200.0}

test skew-figures-trail {each body trail is taken against its own gate phase, at each edge} -body {
    set figures [ossamux::skew::figures [sample]]
    list {*}[rounded $figures rising {ben_trail_ps ben_b_trail_ps}] \
         {*}[rounded $figures falling {ben_trail_ps ben_b_trail_ps}]
} -result {50.0 40.0 15.0 60.0}

test skew-figures-leading {a body phase that crosses before its gate phase fails the verdict} -body {
    set values [sample]
    dict set values ben_falling_50 [expr {6.1e-9 + 190e-12}]
    set figures [ossamux::skew::figures $values]
    ossamux::skew::trail_verdict $figures
} -result {{falling sel: ben trails en by -10.0 ps, not above 0}}

test skew-figures-little {a body phase 0.5 ps after its gate phase passes the verdict} -body {
    set values [sample]
    dict set values ben_b_rising_50 [expr {1.1e-9 + 220.5e-12}]
    set figures [ossamux::skew::figures $values]
    list [rounded $figures rising ben_b_trail_ps] [ossamux::skew::trail_verdict $figures]
} -result {0.5 {}}

test skew-figures-missing {a missing body measure fails} -body {
    ossamux::skew::figures [dict remove [sample] ben_b_falling_50]
} -returnCodes error -result {measure ben_b_falling_50 is missing}

test skew-figures-garbled {a body measure that is no number fails} -body {
    set values [sample]
    dict set values ben_rising_50 failed
    ossamux::skew::figures $values
} -returnCodes error -result {measure ben_rising_50 is not a number: 'failed'}

test skew-figures-no-body {values without the body phases fail} -body {
    ossamux::skew::figures [dict filter [sample] script {name value} {
        expr {![string match ben* $name]}
    }]
} -returnCodes error -result {measure ben_rising_50 is missing}

test skew-names {the body phases are measured at both edges and three levels} -body {
    set names [ossamux::skew::names]
    list [llength $names] [expr {"ben_b_falling_90" in $names}] [lindex $names 0]
} -result {26 1 sel_rising}

test skew-phases {driver outputs} -body {
    ossamux::skew::phases
} -result {en en_b ben ben_b}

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
    set figures [ossamux::skew::from_waveform [edges edges.txt]]
    list {*}[rounded $figures rising {skew_ps ben_trail_ps ben_b_trail_ps}] \
         {*}[rounded $figures falling {skew_ps ben_trail_ps ben_b_trail_ps}]
} -result {-200.0 400.0 200.0 -200.0 400.0 200.0}

test skew-waveform-no-body {a waveform without ben_b fails} -body {
    ossamux::skew::from_waveform [edges no_body.txt {sel en en_b ben}]
} -returnCodes error -match glob -result {*has no column v(ben_b)}

test skew-wave-file {the waveform lies beside the run's log} -body {
    ossamux::skew::wave_file {figures {} log /runs/worker_2/schematic_tt_wave.log} schematic_tt_wave
} -result /runs/worker_2/schematic_tt_wave.txt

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
set driver           [file join $cases skew_gate_driver.spice]
set extracted_driver [file join $cases skew_extracted_driver.spice]
set load             [file join $cases skew_tg_switch.spice]
set plain_driver     [file join $cases skew_plain_driver.spice]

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

test skew-deck-schematic {the deck wires the body phases and measures them against sel} -body {
    set path [ossamux::skew::deck tt schematic $driver $load [file join $scratch decks] meas]
    set text [slurp $path]
    list [file tail $path] \
         [regexp {\nxdriver sel en en_b ben ben_b vdd vss gate_driver\n} $text] \
         [regexp {\nxswitch in out en en_b ben ben_b vdd vss tg_switch\n} $text] \
         [regexp {meas tran ben_rising_50 when v\(ben\)=0.9 rise=1} $text] \
         [regexp {meas tran ben_b_rising_50 when v\(ben_b\)=0.9 fall=1} $text] \
         [regexp {meas tran ben_falling_10 when v\(ben\)=0.18 fall=1} $text] \
         [regexp {meas tran ben_b_falling_90 when v\(ben_b\)=1.62 rise=1} $text] \
         [regexp -all {meas tran } $text]
} -result {schematic_tt_meas.sp 1 1 1 1 1 1 26}

test skew-deck-extracted {the extracted driver gets a deck of its own name, solved by KLU} -body {
    set path [ossamux::skew::deck ff_hot extracted $extracted_driver $load \
        [file join $scratch decks] meas]
    set text [slurp $path]
    list [file tail $path] \
         [regexp "\n.include [file normalize $extracted_driver]\n" $text] \
         [regexp {\nxdriver sel en en_b ben ben_b vdd vss gate_driver\n} $text] \
         [regexp {\n\.options klu\n\.tran 1e-12 11e-9 0 5p\n} $text] \
         [regexp {\n\.temp 85\n} $text] [regexp -all {meas tran } $text]
} -result {extracted_ff_hot_meas.sp 1 1 1 1 26}

test skew-deck-wave {the wave deck writes every phase to a file named after it} -body {
    set text [slurp [ossamux::skew::deck tt schematic $driver $load [file join $scratch decks] wave]]
    regexp {wrdata schematic_tt_wave.txt v\(sel\) v\(en\) v\(en_b\) v\(ben\) v\(ben_b\)} $text
} -result 1

test skew-deck-old-ports {a gate_driver with the old ports is refused} -body {
    regsub {sel en en_b ben ben_b vdd vss} [slurp $driver] {sel en en_b vdd vss} text
    ossamux::skew::deck tt schematic [write old_driver.spice $text] $load $scratch meas
} -returnCodes error -match glob -result {*gate_driver has ports {sel en en_b vdd vss}, the bench expects {sel en en_b ben ben_b vdd vss}}

test skew-deck-port-order {a tg_switch with ben and ben_b swapped is refused} -body {
    regsub {\+ ben ben_b} [slurp $load] {+ ben_b ben} text
    ossamux::skew::deck tt schematic $driver [write swapped_switch.spice $text] $scratch meas
} -returnCodes error -match glob -result {*tg_switch has ports {in out en en_b ben_b ben vdd vss}*}

test skew-deck-wrong-cell {a netlist of the plain driver given as the driver is refused} -body {
    ossamux::skew::deck tt schematic $plain_driver $load $scratch meas
} -returnCodes error -match glob -result {*holds no subcircuit gate_driver}

test skew-deck-view {an unknown view fails} -body {
    ossamux::skew::deck tt layout $driver $load $scratch meas
} -returnCodes error -result {view must be schematic or extracted, not 'layout'}

test skew-deck-style {an unknown deck style fails} -body {
    ossamux::skew::deck tt schematic $driver $load $scratch log
} -returnCodes error -result {deck style must be meas or wave, not 'log'}

test skew-deck-corner {an unknown corner fails} -body {
    ossamux::skew::deck ss_warm schematic $driver $load $scratch meas
} -returnCodes error -match glob -result {unknown corner 'ss_warm'*}

test skew-deck-missing-netlist {a missing driver netlist fails} -body {
    ossamux::skew::deck tt schematic [file join $scratch no_such_driver.spice] $load $scratch meas
} -returnCodes error -match glob -result {netlist * cannot be read}

test skew-deck-ss-cold {ss_cold reads the high resistance and capacitance files} -body {
    set text [slurp [ossamux::skew::deck ss_cold schematic $driver $load $scratch meas]]
    list [regexp {sky130.lib.spice ss\n} $text] [regexp {parameters_res_high} $text] \
         [regexp {parameters_cap_high} $text] [regexp {num_threads=1} $text]
} -result {1 1 1 1}

# ----------------------------------------------------------------------------
# Gate groups of the extracted channel
# ----------------------------------------------------------------------------

set channel [file join $cases skew_bulk_channel.spice]
set plain_channel [file join $cases skew_plain_channel.spice]

# Copy of the bulk channel with one line's pattern replaced
proc edited {name pattern replacement} {
    global channel
    if {![regsub -line $pattern [slurp $channel] $replacement text]} {
        error "pattern '$pattern' is not in the channel"
    }
    write $name $text
}

test skew-groups-classify {every gate group is found, edges and driver left out} -body {
    set groups [ossamux::skew::gate_groups $channel mux_channel]
    list [dict get $groups main_n] [dict get $groups dummy_n] \
         [dict get $groups main_p] [dict get $groups dummy_p]
} -result {{en__a_163_n26t10 en__a_163_n26t11} en_b__a_2177_1664t12 {en_b__a_2177_1664t10 en_b__a_2177_1664t11} en__a_163_n26t12}

test skew-groups-bodies {body switches are grouped by their gate phase, whatever their type} -body {
    set groups [ossamux::skew::gate_groups $channel mux_channel]
    list [dict get $groups body_ben] [dict get $groups body_ben_b] [dict size $groups]
} -result {{ben__a_3010_1664t10 ben__a_3010_1664t11} {ben_b__a_3290_1664t10 ben_b__a_3290_1664t11} 6}

test skew-groups-continued {a device line carried onto a + line is read} -body {
    set path [edited continued.spice {^(X16 in__label3xt1 en__a_163_n26t10) } "\\1\n+ "]
    dict get [ossamux::skew::gate_groups $path mux_channel] main_n
} -result {en__a_163_n26t10 en__a_163_n26t11}

test skew-groups-missing-group {a channel without a pfet dummy fails} -body {
    ossamux::skew::gate_groups [edited no_dummy.spice {^X23 .*$} {}] mux_channel
} -returnCodes error -match glob -result {*no dummy_p device found}

test skew-groups-missing-ben {a channel without the switches on ben fails} -body {
    regsub -all -line {^X2[47] .*$} [slurp $channel] {} text
    ossamux::skew::gate_groups [write no_ben.spice $text] mux_channel
} -returnCodes error -match glob -result {*no body_ben device found}

test skew-groups-missing-ben-b {a channel without the switches on ben_b fails} -body {
    regsub -all -line {^X2[56] .*$} [slurp $channel] {} text
    ossamux::skew::gate_groups [write no_ben_b.spice $text] mux_channel
} -returnCodes error -match glob -result {*no body_ben_b device found}

test skew-groups-plain {the plain channel has no body switches and fails} -body {
    ossamux::skew::gate_groups $plain_channel plain_channel
} -returnCodes error -match glob -result {*no body_ben device found}

test skew-groups-body-in-out {a body switch between in and out fails, in either order} -body {
    set first [catch {ossamux::skew::gate_groups [edited through.spice \
        {^X24 xswitch_nbody__a_40_12t4 } {X24 out__label4xt9 }] mux_channel} one]
    set second [catch {ossamux::skew::gate_groups [edited through_swapped.spice \
        {^X26 (\S+) (\S+) in__label3xt7 } {X26 in__label3xt8 \2 out__label4xt9 }] mux_channel} two]
    list $first [string match {*X24 is gated by ben, but both its ends are on in or out} $one] \
         $second [string match {*X26 is gated by ben_b, but both its ends are on in or out} $two]
} -result {1 1 1 1}

test skew-groups-body-out-out {a device on ben with both ends on out fails} -body {
    ossamux::skew::gate_groups [edited out_out.spice \
        {^X27 xswitch_pbody__a_900_12t6 (\S+) vdd__label2xt19 } {X27 out__label4xt9 \1 out__label4xt10 }] \
        mux_channel
} -returnCodes error -match glob -result {*X27 is gated by ben, but both its ends are on in or out}

test skew-groups-wrong-phase {a main nfet on en_b fails} -body {
    ossamux::skew::gate_groups [edited wrong_phase.spice \
        {^X16 in__label3xt1 en__a_163_n26t10 } {X16 in__label3xt1 en_b__a_163_n26t10 }] mux_channel
} -returnCodes error -match glob -result {*X16 is a main_n device with its gate on en_b}

test skew-groups-garbled {a device line with too few fields fails} -body {
    ossamux::skew::gate_groups [edited garbled.spice {^X25 .*$} {X25 xswitch_nbody__a_40_12t6}] mux_channel
} -returnCodes error -match glob -result {*device line 'X25 xswitch_nbody__a_40_12t6' has too few fields}

test skew-groups-garbled-model {a device line cut inside its model name fails} -body {
    ossamux::skew::gate_groups [edited cut_model.spice {^(X18 .*) sky130_fd_pr__pfet_01v8 .*$} \
        {\1 sky130_fd_}] mux_channel
} -returnCodes error -match glob -result {*X18 * is no device of the kit, and the channel must be flat}

test skew-groups-transistor-nodes {a transistor line with a node missing fails} -body {
    ossamux::skew::gate_groups [edited three_nodes.spice \
        {^X17 out__label4xt2 (\S+) in__label3xt2 } {X17 out__label4xt2 \1 }] mux_channel
} -returnCodes error -match glob -result {*transistor line 'X17 *' has 3 nodes, not 4}

test skew-groups-garbled-element {a resistor line with too few fields fails} -body {
    ossamux::skew::gate_groups [edited short_resistor.spice {^Rw6 .*$} {Rw6 en__a_163_n26n2}] mux_channel
} -returnCodes error -match glob -result {*element line 'Rw6 en__a_163_n26n2' has too few fields}

test skew-groups-unknown-line {a line that is no element fails} -body {
    ossamux::skew::gate_groups [edited unknown.spice {^Cw3 .*$} {V9 ben_b__a_3290_1664n1 0 1.8}] mux_channel
} -returnCodes error -match glob -result {*line 'V9 ben_b__a_3290_1664n1 0 1.8' is no device, resistor or capacitor}

test skew-groups-hierarchical {a channel that instantiates its cells fails} -body {
    ossamux::skew::gate_groups [edited hierarchical.spice {^X27 .*$} \
        {xswitch in out en en_b ben ben_b vdd vss tg_switch}] mux_channel
} -returnCodes error -match glob -result {*'xswitch in out en en_b ben ben_b vdd vss tg_switch' is no device of the kit, and the channel must be flat}

test skew-groups-other-name {the channel under another name is not found} -body {
    ossamux::skew::gate_groups $channel plain_channel
} -returnCodes error -match glob -result {*holds no subcircuit plain_channel}

test skew-groups-missing-file {a missing netlist fails} -body {
    ossamux::skew::gate_groups [file join $scratch none.spice] mux_channel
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

# ----------------------------------------------------------------------------
# Channel figures
# ----------------------------------------------------------------------------

# Gates of a small channel, with two devices in the main nfet and each body
# group
set small {main_n {a b} dummy_n c main_p d dummy_p e body_ben {f g} body_ben_b h}

# Channel measures in s from delays in ps after sel at 1 ns and 6 ns, given
# as gate, rising delay, falling delay
proc channel_values {delays} {
    set values {sel_rising 1e-9 sel_falling 6e-9}
    set index [dict create]
    foreach {gate rising falling} $delays {
        set group [dict get {a main_n b main_n c dummy_n d main_p e dummy_p
            f body_ben g body_ben h body_ben_b} $gate]
        dict incr index $group
        set k [expr {[dict get $index $group] - 1}]
        dict set values g_${group}_${k}_rising [expr {1e-9 + $rising * 1e-12}]
        dict set values g_${group}_${k}_falling [expr {6e-9 + $falling * 1e-12}]
    }
    return $values
}

test skew-channel-sense {a main nfet later than its dummy gives a positive skew} -body {
    set figures [ossamux::skew::channel_figures [channel_values {
        a 300 200  b 320 200  c 210 350  d 250 300  e 400 100
        f 500 500  g 500 500  h 500 500
    }] $small]
    list {*}[rounded $figures rising {nfet_dummy_ps nfet_pfet_ps pfet_dummy_ps}] \
         {*}[rounded $figures falling {nfet_dummy_ps pfet_dummy_ps}]
} -result {100.0 60.0 -150.0 -150.0 200.0}

test skew-channel-spread {each group gives its least, greatest and mean delay} -body {
    set figures [ossamux::skew::channel_figures [channel_values {
        a 300 200  b 320 210  c 210 350  d 250 300  e 400 100
        f 480 400  g 520 440  h 500 500
    }] $small]
    lmap value [concat [dict get $figures rising main_n] [dict get $figures falling body_ben]] {
        format %.1f $value
    }
} -result {300.0 320.0 310.0 400.0 440.0 420.0}

test skew-channel-trail {each trail runs from the latest main gate to the earliest body gate} -body {
    set figures [ossamux::skew::channel_figures [channel_values {
        a 300 200  b 320 210  c 210 350  d 250 300  e 400 100
        f 480 400  g 520 440  h 330 310
    }] $small]
    list {*}[rounded $figures rising {ben_trail_ps ben_b_trail_ps}] \
         {*}[rounded $figures falling {ben_trail_ps ben_b_trail_ps}] \
         [ossamux::skew::trail_verdict $figures]
} -result {160.0 80.0 190.0 10.0 {}}

test skew-channel-trail-negative {a body gate before the last main gate at one edge fails, in both orders} -body {
    set verdicts {}
    foreach delays {
        {a 300 200  b 320 260  c 210 350  d 250 300  e 400 100  f 480 250  g 520 400  h 500 500}
        {a 320 260  b 300 200  c 210 350  d 250 300  e 400 100  f 520 400  g 480 250  h 500 500}
    } {
        set figures [ossamux::skew::channel_figures [channel_values $delays] $small]
        lappend verdicts [ossamux::skew::trail_verdict $figures]
    }
    set verdicts
} -result {{{falling sel: ben trails en by -10.0 ps, not above 0}} {{falling sel: ben trails en by -10.0 ps, not above 0}}}

test skew-channel-trail-tie {a body gate crossing with the last main gate fails} -body {
    set figures [ossamux::skew::channel_figures [channel_values {
        a 300 200  b 320 210  c 210 350  d 250 300  e 400 100
        f 480 400  g 520 440  h 250 310
    }] $small]
    ossamux::skew::trail_verdict $figures
} -result {{rising sel: ben_b trails en_b by 0.0 ps, not above 0}}

test skew-channel-missing-measure {a gate measure that is missing fails} -body {
    ossamux::skew::channel_figures [dict remove [channel_values {
        a 300 200  b 320 210  c 210 350  d 250 300  e 400 100
        f 480 400  g 520 440  h 330 310
    }] g_body_ben_1_falling] $small
} -returnCodes error -result {measure g_body_ben_1_falling is missing}

test skew-channel-missing-group {gates without a body group fail} -body {
    ossamux::skew::channel_names [dict remove $small body_ben_b]
} -returnCodes error -result {no gates of group body_ben_b}

test skew-channel-names {every gate is measured at both edges} -body {
    set names [ossamux::skew::channel_names $small]
    list [llength $names] [lrange $names 0 2] [lindex $names end]
} -result {18 {sel_rising g_main_n_0_rising g_main_n_1_rising} g_body_ben_b_0_falling}

# Channel waveform: every gate crosses 200 ps after sel and every body gate
# 400 ps after it, at both edges
proc channel_wave {name columns} {
    set rows {
        0       0   0   1.8 0   1.8
        1e-9    0   0   1.8 0   1.8
        1.2e-9  1.8 0   1.8 0   1.8
        1.4e-9  1.8 1.8 0   0   1.8
        1.6e-9  1.8 1.8 0   1.8 0
        6e-9    1.8 1.8 0   1.8 0
        6.2e-9  0   1.8 0   1.8 0
        6.4e-9  0   0   1.8 1.8 0
        6.6e-9  0   0   1.8 0   1.8
    }
    set phase {a en b en c en_b d en_b e en f ben g ben h ben_b}
    set lines [list " time v(sel) [lmap column $columns {string cat v(xchannel. $column )}]"]
    foreach {t sel en en_b ben ben_b} $rows {
        set level [dict create en $en en_b $en_b ben $ben ben_b $ben_b]
        lappend lines " $t $sel [lmap column $columns {dict get $level [dict get $phase $column]}]"
    }
    write $name [join $lines \n]\n
}

test skew-channel-waveform {the waveform gives every gate's delay and the trails} -body {
    set figures [ossamux::skew::channel_from_waveform \
        [channel_wave channel.txt {a b c d e f g h}] $small]
    list {*}[lmap value [dict get $figures rising main_n] {format %.1f $value}] \
         {*}[rounded $figures falling {nfet_pfet_ps ben_trail_ps ben_b_trail_ps}]
} -result {200.0 200.0 200.0 0.0 200.0 200.0}

test skew-channel-waveform-case {gate columns are found whatever the case of the node} -body {
    set figures [ossamux::skew::channel_from_waveform [channel_wave channel.txt {a b c d e f g h}] \
        {main_n {A b} dummy_n c main_p D dummy_p e body_ben {f G} body_ben_b h}]
    format %.1f [dict get $figures rising ben_trail_ps]
} -result 200.0

test skew-channel-waveform-missing {a waveform without a body gate fails} -body {
    ossamux::skew::channel_from_waveform [channel_wave short.txt {a b c d e f g}] $small
} -returnCodes error -match glob -result {*has no column v(xchannel.h)}

# ----------------------------------------------------------------------------
# Channel decks
# ----------------------------------------------------------------------------

test skew-channel-deck {the channel deck measures every gate on its own phase} -body {
    set gates [ossamux::skew::gate_groups $channel mux_channel]
    set path [ossamux::skew::channel_deck ss_hot $channel mux_channel $gates [file join $scratch channel]]
    set text [slurp $path]
    list [file tail $path] \
         [regexp {\nxchannel in out sel vdd vss mux_channel\n} $text] \
         [regexp -all {meas tran g_} $text] \
         [regexp {g_main_n_1_falling when v\(xchannel.en__a_163_n26t11\)=0.9 fall=1} $text] \
         [regexp {g_dummy_n_0_falling when v\(xchannel.en_b__a_2177_1664t12\)=0.9 rise=1} $text] \
         [regexp {g_body_ben_1_rising when v\(xchannel.ben__a_3010_1664t11\)=0.9 rise=1} $text] \
         [regexp {g_body_ben_b_0_rising when v\(xchannel.ben_b__a_3290_1664t10\)=0.9 fall=1} $text] \
         [regexp {g_body_ben_b_1_falling when v\(xchannel.ben_b__a_3290_1664t11\)=0.9 rise=1} $text] \
         [regexp {\n\.options klu\n} $text] [regexp {\n\.temp 85\n} $text] \
         [regexp {num_threads=1} $text]
} -result {mux_channel_ss_hot_meas.sp 1 20 1 1 1 1 1 1 1 1}

test skew-channel-deck-wave {the wave deck writes sel and every gate} -body {
    set gates [ossamux::skew::gate_groups $channel mux_channel]
    set text [slurp [ossamux::skew::channel_deck tt $channel mux_channel $gates \
        [file join $scratch channel] wave]]
    regexp {\nwrdata mux_channel_tt_wave.txt ([^\n]*)\n} $text -> vectors
    list [llength $vectors] [lindex $vectors 0] [lindex $vectors end] \
         [regexp {\nlinearize v\(sel\) } $text]
} -result {11 v(sel) v(xchannel.ben_b__a_3290_1664t11) 1}

test skew-channel-deck-ports {a channel whose ports differ is refused} -body {
    regsub {in out sel vdd vss} [slurp $channel] {in out sel en en_b vdd vss} text
    set path [write wide_channel.spice $text]
    ossamux::skew::channel_deck tt $path mux_channel \
        [ossamux::skew::gate_groups $path mux_channel] $scratch
} -returnCodes error -match glob -result {*mux_channel has ports {in out sel en en_b vdd vss}*}

test skew-channel-deck-style {an unknown deck style fails} -body {
    ossamux::skew::channel_deck tt $channel mux_channel $small $scratch log
} -returnCodes error -result {deck style must be meas or wave, not 'log'}

test skew-deck-no-pdk {an unset PDK_ROOT fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set status [catch {ossamux::skew::channel_deck tt $channel mux_channel \
        [ossamux::skew::gate_groups $channel mux_channel] [file join $scratch nopdk]} message]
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
    set deck [ossamux::skew::deck tt schematic [file join $copy build cells gate_driver.spice] \
        [file join $copy build cells tg_switch.spice] [file join $copy decks] meas]
    set failed [catch {
        set result [dict get [ossamux::skew::simulate [file join $copy runs] [list $deck] 1] \
            [file rootname [file tail $deck]]]
        set values [ossamux::skew::measures $result [ossamux::skew::names]]
        set verdict [ossamux::skew::trail_verdict [ossamux::skew::figures $values]]
    } message]
    expr {$failed || [llength $verdict] > 0}
} -result 1

cleanupTests
