# ----------------------------------------------------------------------------
# skew.test    Crossings, worst values and verdicts of the skew bench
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
# Figures from measures and waveforms
# ----------------------------------------------------------------------------

# meas values of one corner, en 30 ps after en_b on both edges
proc sample {} {
    set values [dict create sel_rising 1.1e-9 sel_falling 6.1e-9]
    foreach {edge start} {rising 1.1e-9 falling 6.1e-9} {
        foreach {net delay} {en 250e-12 en_b 220e-12} {
            foreach {tag offset} {10 -50e-12 50 0 90 50e-12} {
                dict set values ${net}_${edge}_$tag [expr {$start + $delay + $offset}]
            }
        }
    }
    return $values
}

test skew-figures-sign {en after en_b gives a positive skew} -body {
    set figures [ossamux::skew::figures [sample]]
    list [format %.1f [dict get $figures rising skew_ps]] \
         [format %.1f [dict get $figures falling en_ps]] \
         [format %.1f [dict get $figures falling en_edge_ps]]
} -result {30.0 250.0 100.0}

test skew-measures-parse {printed measures are read by name} -body {
    ossamux::skew::measures [ossamux::ngspice::parse "sel_rising          =  1.100000e-09\nother = 3\n"] sel_rising
} -result {sel_rising 1.100000e-09}

test skew-measures-missing {a measure that was not printed fails} -body {
    ossamux::skew::measures [ossamux::ngspice::parse "sel_rising = 1.1e-09\n"] {sel_rising en_rising_50}
} -returnCodes error -result {figure en_rising_50 is missing}

test skew-measures-garbled {a measure printed as no number fails} -body {
    ossamux::skew::measures [ossamux::ngspice::parse "en_rising_50 = failed\n"] en_rising_50
} -returnCodes error -match glob -result {*figure en_rising_50 is not a finite number: 'failed'}

test skew-measures-twice {a measure printed twice fails} -body {
    ossamux::skew::measures [ossamux::ngspice::parse "sel_rising = 1.1e-09\nsel_rising = 1.2e-09\n"] sel_rising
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

test skew-waveform-crossings {skews found from a waveform keep their sense} -body {
    set lines [list " time v(sel) v(en) v(en_b)"]
    foreach {t sel en en_b} {
        0       0.0 0.0 1.8
        1e-9    0.0 0.0 1.8
        1.2e-9  1.8 0.0 1.8
        1.4e-9  1.8 0.0 0.0
        1.6e-9  1.8 1.8 0.0
        6e-9    1.8 1.8 0.0
        6.2e-9  0.0 1.8 0.0
        6.4e-9  0.0 0.0 0.0
        6.6e-9  0.0 0.0 1.8
    } {
        lappend lines " $t $sel $en $en_b"
    }
    set figures [ossamux::skew::from_waveform [write edges.txt [join $lines \n]\n]]
    list [format %.1f [dict get $figures rising skew_ps]] [format %.1f [dict get $figures falling skew_ps]]
} -result {200.0 -200.0}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

test skew-deck-corner {an unknown corner fails} -body {
    ossamux::skew::deck ss_warm [file join $root cells gate_driver.spice] \
        [file join $root cells tg_switch.spice] $scratch meas
} -returnCodes error -match glob -result {unknown corner 'ss_warm'*}

test skew-deck-missing-netlist {a missing driver netlist fails} -body {
    ossamux::skew::deck tt [file join $scratch no_such_driver.spice] \
        [file join $root cells tg_switch.spice] $scratch meas
} -returnCodes error -match glob -result {netlist * cannot be read}

test skew-deck-ss-cold {ss_cold reads the high resistance and capacitance files} -body {
    set path [ossamux::skew::deck ss_cold [file join $root cells gate_driver.spice] \
        [file join $root cells tg_switch.spice] $scratch meas]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    list [regexp {sky130.lib.spice ss\n} $text] [regexp {parameters_res_high} $text] \
         [regexp {parameters_cap_high} $text] [regexp {num_threads=1} $text]
} -result {1 1 1 1}

# ----------------------------------------------------------------------------
# Gate groups of the extracted channel
# ----------------------------------------------------------------------------

set channel [file join $root tests cases channel_small.spice]

test skew-groups-classify {main and dummy gates are told apart, edges and driver left out} -body {
    set groups [ossamux::skew::gate_groups $channel mux_channel]
    list [dict get $groups main_n] [dict get $groups dummy_n] \
         [dict get $groups main_p] [dict get $groups dummy_p]
} -result {{en__a_1t2 en__a_1t7} en_b__a_9t1 en_b__a_9t3 en__a_1t9}

test skew-groups-missing-group {a channel without a pfet dummy fails} -body {
    set handle [open $channel r]
    set text [read $handle]
    close $handle
    regsub -line {^X4 .*$} $text {} text
    ossamux::skew::gate_groups [write no_dummy.spice $text] mux_channel
} -returnCodes error -match glob -result {*no dummy_p device found}

test skew-groups-wrong-phase {a main nfet on en_b fails} -body {
    set handle [open $channel r]
    set text [read $handle]
    close $handle
    regsub {X0 in__1 en__a_1t2} $text {X0 in__1 en_b__a_1t2} text
    ossamux::skew::gate_groups [write wrong_phase.spice $text] mux_channel
} -returnCodes error -match glob -result {*X0 is a main_n device with its gate on en_b}

test skew-groups-garbled {a device line with too few fields fails} -body {
    set handle [open $channel r]
    set text [read $handle]
    close $handle
    regsub -line {^X3 .*$} $text {X3 in__7 en_b__a_9t3} text
    ossamux::skew::gate_groups [write garbled.spice $text] mux_channel
} -returnCodes error -match glob -result {*too few fields}

test skew-groups-no-cell {a netlist without the cell fails} -body {
    ossamux::skew::gate_groups $channel gate_driver
} -returnCodes error -match glob -result {*holds no subcircuit gate_driver}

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

test skew-channel-sense {a main nfet later than its dummy gives a positive skew} -body {
    set gates {main_n {a b} dummy_n c main_p d dummy_p e}
    set values {sel_rising 1e-9 sel_falling 6e-9
        g_main_n_0_rising 1.30e-9 g_main_n_1_rising 1.32e-9 g_dummy_n_0_rising 1.21e-9
        g_main_p_0_rising 1.25e-9 g_dummy_p_0_rising 1.40e-9
        g_main_n_0_falling 6.20e-9 g_main_n_1_falling 6.20e-9 g_dummy_n_0_falling 6.35e-9
        g_main_p_0_falling 6.30e-9 g_dummy_p_0_falling 6.10e-9}
    set figures [ossamux::skew::channel_figures $values $gates]
    list [format %.1f [dict get $figures rising nfet_dummy_ps]] \
         [format %.1f [dict get $figures rising nfet_pfet_ps]] \
         [format %.1f [dict get $figures rising pfet_dummy_ps]] \
         [format %.1f [dict get $figures falling nfet_dummy_ps]] \
         [format %.1f [dict get $figures falling pfet_dummy_ps]]
} -result {100.0 60.0 -150.0 -150.0 200.0}

test skew-channel-missing-measure {a gate measure that is missing fails} -body {
    set gates {main_n a dummy_n c main_p d dummy_p e}
    set values {sel_rising 1e-9 sel_falling 6e-9 g_main_n_0_rising 1.3e-9}
    ossamux::skew::channel_figures $values $gates
} -returnCodes error -match glob -result {*g_dummy_n_0_rising*not known*}

test skew-channel-deck {the channel deck measures every gate on its own phase} -body {
    set gates [ossamux::skew::gate_groups $channel mux_channel]
    set deck [ossamux::skew::channel_deck tt $channel $gates [file join $scratch channel]]
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    list [regexp -all {meas tran g_} $text] \
         [regexp {g_main_n_1_falling when v\(xchannel.en__a_1t7\)=0.9 fall=1} $text] \
         [regexp {g_dummy_n_0_falling when v\(xchannel.en_b__a_9t1\)=0.9 rise=1} $text] \
         [regexp {num_threads=1} $text]
} -result {10 1 1 1}

test skew-deck-no-pdk {an unset PDK_ROOT fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set status [catch {ossamux::skew::channel_deck tt $channel \
        [ossamux::skew::gate_groups $channel mux_channel] [file join $scratch nopdk]} message]
    set ::env(PDK_ROOT) $saved
    list $status $message
} -result {1 {PDK_ROOT is not set}}

cleanupTests
