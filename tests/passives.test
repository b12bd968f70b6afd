# ----------------------------------------------------------------------------
# passives.test    Loader against signoff on resistor and MIM
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::deck
package require ossamux::ngspice

set scratch [file join $root build test passives]
file delete -force $scratch
file mkdir $scratch

set cases     [file join $root tests cases]
set probe     [file join $cases passive_probe.spice]
set bench     [file join $cases passives.sp]
set config    tests/cases/passives.toml
set tolerance 0.001

# ----------------------------------------------------------------------------
# Both runs
# ----------------------------------------------------------------------------

# signoff prints "passives CORNER: r_ohm=..., c_ff=..." for each corner
proc signoff_figures {} {
    global root config
    set here [pwd]
    cd $root
    set status [catch {exec signoff sim $config passives --schematic 2>@1} output]
    cd $here
    if {$status} {
        return -code error "signoff sim failed: $output"
    }
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^passives (\w+): (.*)$} $line -> corner rest]} {
            foreach pair [split $rest ,] {
                if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]
                        || ![string is double -strict $value]} {
                    return -code error "signoff line not understood: '$line'"
                }
                dict set found $corner $name $value
            }
        }
    }
    return $found
}

proc loader_figures {corners} {
    global scratch probe bench
    set parsed [ossamux::deck::bench $bench]
    set jobs {}
    foreach corner $corners {
        lappend jobs $corner [ossamux::deck::text $parsed -corner $corner -netlists [list $probe]]
    }
    set results [ossamux::ngspice::run [file join $scratch loader] $jobs]
    set found [dict create]
    foreach corner $corners {
        dict set found $corner [ossamux::ngspice::figures [dict get $results $corner] {r_ohm c_ff}]
    }
    return $found
}

# Corners and figures where the two disagree by more than the tolerance
proc disagreements {ours theirs corners} {
    global tolerance
    set broken {}
    foreach corner $corners {
        foreach name {r_ohm c_ff} {
            if {![dict exists $theirs $corner $name]} {
                lappend broken "$corner $name: signoff printed none"
                continue
            }
            set mine [lindex [dict get $ours $corner $name] 0]
            set other [dict get $theirs $corner $name]
            if {abs($mine - $other) > $tolerance * abs($other)} {
                lappend broken [format "%s %s: loader %g, signoff %g" $corner $name $mine $other]
            }
        }
    }
    return $broken
}

set corners [ossamux::models::corners locked]

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test passives-locked-corners {the locked corners are the four of the specification} -body {
    lsort $corners
} -result {ff_hot ss_cold ss_hot tt}

test passives-agree {loader and signoff agree within 0.1 % at every locked corner} -body {
    set ::theirs [signoff_figures]
    set ::ours [loader_figures $corners]
    disagreements $::ours $::theirs $corners
} -result {}

test passives-corners-differ {the passive corners move both devices} -body {
    set broken {}
    foreach name {r_ohm c_ff} {
        set typical [lindex [dict get $::ours tt $name] 0]
        set high [lindex [dict get $::ours ss_hot $name] 0]
        set low [lindex [dict get $::ours ff_hot $name] 0]
        if {!($high > 1.05 * $typical && $low < 0.95 * $typical)} {
            lappend broken "$name: low $low, typical $typical, high $high"
        }
    }
    set broken
} -result {}

test passives-compare-catches {a loader figure 0.11 % off is reported} -body {
    set shifted $::ours
    dict set shifted ss_cold r_ohm [expr {[dict get $::theirs ss_cold r_ohm] * 1.0011}]
    llength [disagreements $shifted $::theirs $corners]
} -result 1

test passives-compare-passes {a loader figure 0.09 % off is not reported} -body {
    set shifted $::ours
    dict set shifted ss_cold r_ohm [expr {[dict get $::theirs ss_cold r_ohm] * 0.9991}]
    disagreements $shifted $::theirs $corners
} -result {}

test passives-compare-missing {a corner that signoff did not print is reported} -body {
    set theirs $::theirs
    dict unset theirs ff_hot
    disagreements $::ours $theirs $corners
} -match glob -result {{ff_hot r_ohm: signoff printed none} {ff_hot c_ff: signoff printed none}}

cleanupTests
