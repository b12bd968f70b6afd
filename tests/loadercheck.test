# ----------------------------------------------------------------------------
# loadercheck.test    Judgement and bench of check-loader
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::loadercheck
package require ossamux::deck
package require ossamux::ngspice

# Findings that pass, with one entry changed by each test
proc findings {args} {
    set base [dict create \
        spread  {n {sigma 10.0 estimate 10.0} p {sigma 11.0 estimate 12.0}} \
        repeat  {1 {offset_n_mv {8.743454 8.743454}}} \
        differ  {{1 2} {offset_n_mv {8.743454 24.62851}}} \
        stopped 1]
    foreach {path value} $args {
        dict set base {*}$path $value
    }
    return $base
}

proc judge {args} {
    ossamux::loadercheck::judge [findings {*}$args]
}

# ----------------------------------------------------------------------------
# Spread against the Pelgrom estimate
# ----------------------------------------------------------------------------

test loadercheck-pass {findings within every limit pass} -body {
    judge
} -result {}

test loadercheck-collapsed {a spread of zero fails as collapsed} -body {
    judge {spread n sigma} 0.0
} -match glob -result {{n pair: spread collapsed, sigma 0 mV against a Pelgrom estimate of 10 mV*}}

test loadercheck-least-below {a spread just under a third of the estimate fails} -body {
    judge {spread p sigma} [expr {12.0 / 3.0 * 0.999}]
} -match glob -result {{p pair: spread collapsed*}}

test loadercheck-least-above {a spread just over a third of the estimate passes} -body {
    judge {spread p sigma} [expr {12.0 / 3.0 * 1.001}]
} -result {}

test loadercheck-greatest-above {a spread just over three times the estimate fails} -body {
    judge {spread n sigma} 30.03
} -match glob -result {{n pair: spread too wide*}}

test loadercheck-greatest-below {a spread just under three times the estimate passes} -body {
    judge {spread n sigma} 29.97
} -result {}

test loadercheck-zero-estimate {a Pelgrom estimate of zero fails, whatever the spread} -body {
    judge {spread n estimate} 0
} -match glob -result {{n pair: the Pelgrom estimate is 0 mV*}}

test loadercheck-pairs-order-np {a collapsed n pair is found with p first or last} -body {
    list [judge spread {n {sigma 0 estimate 10} p {sigma 11 estimate 12}}] \
         [judge spread {p {sigma 11 estimate 12} n {sigma 0 estimate 10}}]
} -match glob -result {{{n pair: spread collapsed*}} {{n pair: spread collapsed*}}}

test loadercheck-pairs-order-pn {a collapsed p pair is found with n first or last} -body {
    list [judge spread {n {sigma 10 estimate 10} p {sigma 0 estimate 12}}] \
         [judge spread {p {sigma 0 estimate 12} n {sigma 10 estimate 10}}]
} -match glob -result {{{p pair: spread collapsed*}} {{p pair: spread collapsed*}}}

test loadercheck-no-pairs {no measured pair fails} -body {
    judge spread {}
} -result {{no pair was measured}}

test loadercheck-garbled-spread {a spread that is no number cannot be judged} -body {
    judge {spread n sigma} 10.0x
} -returnCodes error -result {spread of n has no number for sigma}

test loadercheck-missing-finding {a missing finding cannot be judged} -body {
    set half [findings]
    dict unset half stopped
    ossamux::loadercheck::judge $half
} -returnCodes error -result {finding 'stopped' is missing}

# ----------------------------------------------------------------------------
# Repeat, difference and the missing section
# ----------------------------------------------------------------------------

test loadercheck-repeat-off {a seed whose figure moves by 2e-9 of itself did not repeat} -body {
    judge {repeat 1 offset_n_mv} [list 1.0 [expr {1.0 + 2e-9}]]
} -match glob -result {{seed 1 did not repeat*}}

test loadercheck-repeat-close {a move of 0.5e-9 of itself still counts as a repeat} -body {
    judge {repeat 1 offset_n_mv} [list 1.0 [expr {1.0 + 0.5e-9}]]
} -result {}

test loadercheck-repeat-none {no repeated seed fails} -body {
    judge repeat {}
} -result {{no seed was run twice}}

test loadercheck-same-seeds {two seeds with the same figure fail} -body {
    judge {differ {1 2} offset_n_mv} {8.743454 8.743454}
} -match glob -result {{seeds 1 and 2 gave the same offset_n_mv*}}

test loadercheck-same-zero {two seeds that both read zero fail} -body {
    judge {differ {1 2} offset_n_mv} {0 0}
} -match glob -result {{seeds 1 and 2 gave the same*}}

test loadercheck-differ-close {two seeds 2e-9 apart differ} -body {
    judge {differ {1 2} offset_n_mv} [list 1.0 [expr {1.0 + 2e-9}]]
} -result {}

test loadercheck-differ-none {no compared seeds fail} -body {
    judge differ {}
} -result {{no two seeds were compared}}

test loadercheck-not-stopped {a missing section that did not stop the loader fails} -body {
    judge stopped 0
} -result {{a section missing from the library did not stop the loader}}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

test loadercheck-bench-parses {the check's bench is a plain bench of the deck writer} -body {
    set bench [ossamux::deck::parse [ossamux::loadercheck::bench] loader]
    list [llength [dict get $bench body]] [lindex [dict get $bench control] end]
} -result {13 {print offset_n_mv offset_p_mv}}

test loadercheck-bench-pairs {the bench holds two devices of each pair at the same size} -body {
    set sizes {}
    foreach line [split [ossamux::loadercheck::bench] \n] {
        if {[regexp {^x([np])[12]\s.*(sky130_fd_pr__\w+)\s+w=(\S+)\s+l=(\S+)} $line -> key model w l]} {
            dict lappend sizes $key "$model $w $l"
        }
    }
    set sizes
} -result {n {{sky130_fd_pr__nfet_01v8 1.0 0.5} {sky130_fd_pr__nfet_01v8 1.0 0.5}} p {{sky130_fd_pr__pfet_01v8 1.0 0.5} {sky130_fd_pr__pfet_01v8 1.0 0.5}}}

# A second simulation of the offset figure: without mismatch, a source of
# 5 mV that drives the gate of the first device of each pair harder must
# read as an offset of +5 mV within 3 %, which a factor of 2 or a swapped
# sense fails. At tt the two pairs read 4.91 and 4.94 mV.
test loadercheck-bench-offset {a gate driven 5 mV harder reads as an offset of +5 mV} -body {
    set text [ossamux::loadercheck::bench]
    set text [string map {
        "xn1       drain_n  gate_n "  "xn1       drain_n  gate_n1 "
        "xp1       drain_p  gate_p "  "xp1       drain_p  gate_p1 "
    } $text]
    set text [string map {"\n.control" "\nvshift_n gate_n1 gate_n 5m\nvshift_p gate_p gate_p1 5m\n.control"} $text]
    set deck [ossamux::deck::text [ossamux::deck::parse $text shifted] -corner tt]
    set folder [file join $root build test loadercheck offset]
    file delete -force $folder
    set result [ossamux::ngspice::run $folder [list shifted $deck] -workers 1]
    set figures [dict get $result shifted figures]
    lmap name {offset_n_mv offset_p_mv} {expr {abs([dict get $figures $name] - 5.0) < 0.15}}
} -result {1 1}

cleanupTests
