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
    ossamux::skew::measures "sel_rising          =  1.100000e-09\nother = 3\n" sel_rising
} -result {sel_rising 1.100000e-09}

test skew-measures-missing {a measure that was not printed fails} -body {
    ossamux::skew::measures "sel_rising = 1.1e-09\n" {sel_rising en_rising_50}
} -returnCodes error -result {measure en_rising_50 is missing}

test skew-measures-garbled {a measure printed as no number fails} -body {
    ossamux::skew::measures "en_rising_50 = failed\n" en_rising_50
} -returnCodes error -match glob -result {measure en_rising_50 is not a number*}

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
    ossamux::skew::deck ff_hot [file join $root cells gate_driver.spice] \
        [file join $root cells tg_switch.spice] $scratch meas
} -returnCodes error -match glob -result {unknown corner 'ff_hot'*}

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

cleanupTests
