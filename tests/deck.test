# ----------------------------------------------------------------------------
# deck.test    Bench reading and deck writing
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::deck

set scratch [file join $root build test deck]
file delete -force $scratch
file mkdir $scratch

proc write {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# a plain bench: title, body and one control block
set plain [join {
    "* divider"
    "v1   top  0  1.8"
    "r1   top  mid  1k"
    "r2   mid  0    1k"
    ".control"
    "op"
    "let half = v(mid)"
    "print half"
    ".endc"
    ".end"
} \n]\n

proc bench {args} {
    ossamux::deck::parse [join $args \n]\n test
}

# Index of the first deck line that starts with prefix, or -1
proc where {lines prefix} {
    set index 0
    foreach line $lines {
        if {[string match "$prefix*" $line]} {
            return $index
        }
        incr index
    }
    return -1
}

# ----------------------------------------------------------------------------
# Bench reading
# ----------------------------------------------------------------------------

test deck-bench-parts {a bench gives its title, body and control lines} -body {
    set parts [ossamux::deck::parse $plain test]
    list [dict get $parts title] [llength [dict get $parts body]] [dict get $parts control]
} -result {{* divider} 3 {op {let half = v(mid)} {print half}}}

test deck-bench-file {a bench is read from its file} -body {
    dict get [ossamux::deck::bench [write plain.sp $plain]] title
} -result {* divider}

test deck-bench-missing {a bench file that is not there fails, naming it} -body {
    ossamux::deck::bench [file join $scratch absent.sp]
} -returnCodes error -match glob -result {bench */absent.sp cannot be read}

test deck-bench-no-title {a bench whose first line is a dot card has no title} -body {
    bench ".param a=1" "r1 a 0 1k"
} -returnCodes error -result {test: the first line must be a title, not '.param a=1'}

test deck-bench-empty {an empty bench has no title} -body {
    ossamux::deck::parse "" test
} -returnCodes error -result {test: the first line must be a title, not ''}

test deck-bench-lib {a bench that loads models is refused} -body {
    bench "* t" ".lib /somewhere/sky130.lib.spice tt"
} -returnCodes error -result {test:2: a bench must not carry '.lib', the deck writer sets it}

test deck-bench-temp {a bench that sets the temperature is refused} -body {
    bench "* t" "r1 a 0 1k" ".TEMP 85"
} -returnCodes error -result {test:3: a bench must not carry '.temp', the deck writer sets it}

test deck-bench-vdd {a bench that sets the supply is refused} -body {
    bench "* t" ".param vdd = 1.6"
} -returnCodes error -match glob -result {test:2: a bench must not set the supply*}

test deck-bench-mm-switch {a bench that sets the mismatch switch is refused} -body {
    bench "* t" ".param mc_mm_switch=1"
} -returnCodes error -match glob -result {test:2: a bench must not set the supply or the variation switches*}

test deck-bench-pr-switch {a bench that sets the process switch is refused} -body {
    bench "* t" ".param a=2 mc_pr_switch=1"
} -returnCodes error -match glob -result {test:2: a bench must not set the supply or the variation switches*}

test deck-bench-switch-comment {a comment that names a switch is kept} -body {
    llength [dict get [bench "* t" "* mc_mm_switch is set by the loader" "r1 a 0 1k"] body]
} -result 2

test deck-bench-other-param {a parameter whose name starts with vdd is not the supply} -body {
    dict get [bench "* t" ".param vddq=1"] body
} -result {{.param vddq=1}}

test deck-bench-two-controls {two control blocks are refused} -body {
    bench "* t" ".control" "op" ".endc" ".control" "op" ".endc"
} -returnCodes error -result {test:5: only one control block is allowed}

test deck-bench-nested-control {a control block inside another is refused} -body {
    bench "* t" ".control" ".control" ".endc"
} -returnCodes error -result {test:3: only one control block is allowed}

test deck-bench-endc-alone {.endc without .control is refused} -body {
    bench "* t" "r1 a 0 1k" ".endc"
} -returnCodes error -result {test:3: .endc without .control}

test deck-bench-open-control {.control without .endc is refused} -body {
    bench "* t" ".control" "op"
} -returnCodes error -result {test: .control without .endc}

foreach word {setseed reset quit exit} {
    test deck-bench-control-$word "a control block that uses $word is refused" -body {
        bench "* t" ".control" "op" "$word" ".endc"
    } -returnCodes error -result "test: the control block must not use '$word', the deck writer does"
}

test deck-bench-after-end {lines after .end are not read} -body {
    dict get [bench "* t" "r1 a 0 1k" ".end" ".lib x tt"] body
} -result {{r1 a 0 1k}}

# ----------------------------------------------------------------------------
# Deck writing
# ----------------------------------------------------------------------------

test deck-text-order {title, models, temperature, supply, netlist, body, then control} -body {
    set netlist [write cell.spice ".subckt cell a b\nr1 a b 1k\n.ends\n"]
    set lines [split [ossamux::deck::text [ossamux::deck::parse $plain] \
        -corner ss_hot -netlists [list $netlist]] \n]
    set places [list [where $lines "* divider, ss_hot"] [where $lines ".lib "] \
        [where $lines ".temp 85"] [where $lines ".param vdd=1.8"] \
        [where $lines ".include $netlist"] [where $lines "v1 "] [where $lines ".control"] \
        [where $lines "set num_threads=1"] [where $lines ".endc"] [where $lines ".end"]]
    expr {$places eq [lsort -integer $places] && -1 ni $places
          && [lindex $places 7] == [lindex $places 6] + 1}
} -result 1

test deck-text-typical {tt writes its own temperature, not that of ss_hot} -body {
    set lines [split [ossamux::deck::text [ossamux::deck::parse $plain] -corner tt] \n]
    lindex $lines [where $lines ".temp"]
} -result {.temp 27}

test deck-text-title {a given title replaces the bench's} -body {
    lindex [split [ossamux::deck::text [ossamux::deck::parse $plain] -title "probe"] \n] 0
} -result {* probe, tt}

test deck-text-default-run {a bench with no control block is run once} -body {
    set text [ossamux::deck::text [bench "* t" "r1 a 0 1k"]]
    regexp {\.control\nset num_threads=1\nrun\n\.endc\n\.end\n$} $text
} -result 1

test deck-text-seeds {each seed draws after setseed and reset, then runs the steps} -body {
    set text [ossamux::deck::text [ossamux::deck::parse $plain] -variation mismatch -seeds {4 2}]
    regexp {set num_threads=1\necho @sample 4\nsetseed 4\nreset\nop\n.*print half\necho @sample 2\nsetseed 2\nreset\nop\n.*print half\n\.endc} $text
} -result 1

test deck-text-no-switch {no deck writes a variation switch} -body {
    set bench [ossamux::deck::parse $plain]
    set found {}
    foreach {variation seeds} {none {} mismatch 1 global 1} {
        lappend found [regexp -nocase {mc_mm_switch|mc_pr_switch} \
            [ossamux::deck::text $bench -variation $variation -seeds $seeds]]
    }
    set found
} -result {0 0 0}

test deck-text-mismatch-section {mismatch loads the _mm section} -body {
    set lines [split [ossamux::deck::text [ossamux::deck::parse $plain] -variation mismatch -seeds 1] \n]
    lindex [lindex $lines [where $lines ".lib "]] end
} -result tt_mm

test deck-text-seeds-without-variation {seeds without variation are refused} -body {
    ossamux::deck::text [ossamux::deck::parse $plain] -seeds {1 2}
} -returnCodes error -result {seeds need mismatch or global variation}

test deck-text-variation-without-seeds {variation without seeds is refused} -body {
    ossamux::deck::text [ossamux::deck::parse $plain] -variation mismatch
} -returnCodes error -result {mismatch variation needs seeds}

test deck-text-seed-zero {a seed of 0 is refused} -body {
    ossamux::deck::text [ossamux::deck::parse $plain] -variation mismatch -seeds {1 0}
} -returnCodes error -result {seed '0' is not a whole number above 0}

test deck-text-seed-garbled {a seed that is no number is refused} -body {
    ossamux::deck::text [ossamux::deck::parse $plain] -variation mismatch -seeds {1x}
} -returnCodes error -result {seed '1x' is not a whole number above 0}

test deck-text-netlist-missing {a netlist that is not there fails, naming it} -body {
    ossamux::deck::text [ossamux::deck::parse $plain] -netlists [list [file join $scratch absent.spice]]
} -returnCodes error -match glob -result {netlist */absent.spice cannot be read}

test deck-text-unknown-option {an unknown option is refused} -body {
    ossamux::deck::text [ossamux::deck::parse $plain] -temp 50
} -returnCodes error -match glob -result {unknown option '-temp', known: -corner*}

test deck-text-unknown-corner {an unknown corner stops the writer} -body {
    ossamux::deck::text [ossamux::deck::parse $plain] -corner ss_warm
} -returnCodes error -match glob -result {*ss_warm*}

test deck-text-kit {a kit that is not on this machine stops the writer, naming it} -body {
    ossamux::deck::text [ossamux::deck::parse $plain] -kit nokit
} -returnCodes error -match glob -result {*nokit*}

cleanupTests
