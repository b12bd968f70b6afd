# ----------------------------------------------------------------------------
# energy.test    Supply branches of a select change and their checks
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::energy

set cases [file join $root tests cases]
testConstraint built [file readable [file join $root build cells ossamux.spice]]

proc small {} {
    global cases
    set handle [open [file join $cases energy_small.spice] r]
    set text [read $handle]
    close $handle
    return $text
}

# the line of a device in a netlist text
proc line {text device} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $device} {
            return $line
        }
    }
    return ""
}

# Figures of a run as the branch bench prints them, each value in a list
proc figures {args} {
    set values [dict create e_total_pj 1.39 e_phases_pj 0.90 e_body_phases_pj 0.053 \
        e_delay_pj 0.365 e_wells_pj 0.074 e_fixed_pj -0.002 \
        q_new_ntie_fc 65.4 q_new_ptie_fc -38.3 q_new_nrail_fc -18.7 q_new_prail_fc 10.9 \
        q_old_ntie_fc 12.0 q_old_ptie_fc -3.0 q_old_nrail_fc -58.3 q_old_prail_fc 30.4]
    foreach {name value} $args {
        dict set values $name $value
    }
    set found [dict create]
    dict for {name value} $values {
        dict set found $name [list $value]
    }
    return $found
}

proc failures {figures {bench 1.39} {lower 0.38} {upper 2.1}} {
    return [dict get [ossamux::energy::judge $figures $bench $lower $upper] failures]
}

# ----------------------------------------------------------------------------
# Branch copy
# ----------------------------------------------------------------------------

test energy-copy-gate {the last en stage takes vdd through the phases ammeter} -body {
    line [ossamux::energy::copy [small]] xp_en
} -result {xp_en en buf2 vdd_phases vdd_phases sky130_fd_pr__pfet_01v8 w=4 l=0.15}

test energy-copy-gate-on-vdd {a device whose gate is on vdd takes the branch at its gate} -body {
    list [line [ossamux::energy::copy [small]] xn_pass] [line [ossamux::energy::copy [small]] xp_edge]
} -result {{xn_pass sel vdd_delay pass vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15} {xp_edge out vdd_fixed out pbody sky130_fd_pr__pfet_01v8 w=5 l=0.25}}

test energy-copy-meters {each body switch reaches its metered net through its own ammeter} -body {
    set text [ossamux::energy::copy [small]]
    list [line $text xn_tie] [line $text xn_rail] [line $text vmeter_ntie] [line $text vmeter_nrail]
} -result {{xn_tie nbody ben in_ntie nbody sky130_fd_pr__nfet_01v8 w=2 l=0.25} {xn_rail nbody ben_b vss_nrail vss_nrail sky130_fd_pr__nfet_01v8 w=2 l=0.25} {vmeter_ntie in in_ntie 0} {vmeter_nrail vss vss_nrail 0}}

test energy-copy-ammeters {one ammeter a branch, inside the subckt, before its end} -body {
    set text [ossamux::energy::copy [small]]
    set driver [lindex [regexp -inline {\.subckt gate_driver.*?\.ends gate_driver} $text] 0]
    lsort [regexp -all -inline -line {^vbranch_\S+ vdd vdd_\S+ 0$} $driver]
} -result {{vbranch_body_phases vdd vdd_body_phases 0} {vbranch_delay vdd vdd_delay 0} {vbranch_phases vdd vdd_phases 0}}

test energy-copy-untouched {a device on no listed net is kept as written} -body {
    line [ossamux::energy::copy [small]] xn_main
} -result {xn_main    in    en    out   nbody sky130_fd_pr__nfet_01v8 w=5 l=0.25}

test energy-copy-unlisted {a device on vdd that no branch lists fails} -body {
    ossamux::energy::copy [string map {"xp_en_b    en_b" "xp_extra   ext  inv2  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15\nxp_en_b    en_b"} [small]]
} -returnCodes error -match glob -result {*xp_extra in gate_driver is on vdd and no branch lists it}

test energy-copy-missing {a listed device that is missing fails} -body {
    ossamux::energy::copy [regsub -line {^xp_ben_b .*$} [small] ""]
} -returnCodes error -result {xp_ben_b in gate_driver is listed but not in the netlist}

test energy-copy-off-net {a listed device away from its net fails} -body {
    ossamux::energy::copy [string map {"xn_tie     nbody ben   in" "xn_tie     nbody ben   inx"} [small]]
} -returnCodes error -match glob -result {*xn_tie in tg_switch does not touch in}

test energy-copy-open {a subckt without its end fails} -body {
    ossamux::energy::copy [string map {".ends gate_driver" ""} [small]]
} -returnCodes error -result {subckt gate_driver has no .ends}

test energy-copy-stray-end {an end outside a subckt fails} -body {
    ossamux::energy::copy "[small]\n.ends"
} -returnCodes error -match glob -result {*.ends outside a subckt}

test energy-copy-built {the built ossamux netlist is copied with every branch} -constraints built -body {
    set handle [open [file join $root build cells ossamux.spice] r]
    set text [ossamux::energy::copy [read $handle]]
    close $handle
    regexp -all -line {^v(?:branch|meter)_\S+ } $text
} -result 8

# ----------------------------------------------------------------------------
# Hand bounds
# ----------------------------------------------------------------------------

test energy-hand-bounds {the hand bounds of the committed sizes lie about 0.38 and 2.1 pJ} -body {
    set table [ossamux::equations::read_table [file join $root lib ossamux fit_table.txt]]
    set sizes [ossamux::sizes::load [file join $root cells sizes.txt]]
    set hand [ossamux::energy::hand $table tt $sizes 0.9]
    format "%.2f %.2f" [expr {[dict get $hand lower] * 1e12}] [expr {[dict get $hand upper] * 1e12}]
} -result {0.38 2.10}

test energy-hand-width {a wider main nfet raises both bounds} -body {
    set table [ossamux::equations::read_table [file join $root lib ossamux fit_table.txt]]
    set sizes [ossamux::sizes::load [file join $root cells sizes.txt]]
    set before [ossamux::energy::hand $table tt $sizes 0.9]
    dict set sizes bulk_nfet_w 160
    set after [ossamux::energy::hand $table tt $sizes 0.9]
    list [expr {[dict get $after lower] > [dict get $before lower]}] \
        [expr {[dict get $after upper] > [dict get $before upper]}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Judge
# ----------------------------------------------------------------------------

test energy-judge-pass {the tt run passes every check} -body {
    failures [figures]
} -result {}

test energy-judge-sum-past {a branch sum 2.1 % over the supply fails} -body {
    failures [figures e_delay_pj [expr {0.365 + 0.0292 + 0.002}]]
} -result {{branches against the supply}}

test energy-judge-sum-inside {a branch sum 1.9 % over the supply passes} -body {
    set sum [expr {0.90 + 0.053 + 0.365 + 0.074 - 0.002}]
    failures [figures e_delay_pj [expr {0.365 + 1.39 * 1.019 - $sum}]]
} -result {}

test energy-judge-sum-under {a branch sum 2.1 % under the supply fails} -body {
    set sum [expr {0.90 + 0.053 + 0.365 + 0.074 - 0.002}]
    failures [figures e_delay_pj [expr {0.365 + 1.39 * 0.979 - $sum}]]
} -result {{branches against the supply}}

test energy-judge-phases-doubled {gate phases read twice over fail the branch sum} -body {
    failures [figures e_phases_pj 1.80]
} -result {{branches against the supply}}

test energy-judge-bench {a supply 2.1 % over the bench fails} -body {
    failures [figures] [expr {1.39 / 1.021}]
} -result {{supply against the energy bench}}

test energy-judge-well-past {a pin charge 41 % over the rail charge fails} -body {
    failures [figures q_new_ntie_fc [expr {58.3 * 1.41}]]
} -result {{n-well from the pin, new channel}}

test energy-judge-well-inside {a pin charge 39 % over the rail charge passes} -body {
    failures [figures q_new_ntie_fc [expr {58.3 * 1.39}]]
} -result {}

test energy-judge-well-sign {a pin charge of the wrong sign fails} -body {
    failures [figures q_new_ptie_fc 38.3]
} -result {{p-well from the pin, new channel}}

test energy-judge-well-half {a pin charge of half the rail charge fails} -body {
    failures [figures q_new_ptie_fc [expr {-30.4 / 2}]]
} -result {{p-well from the pin, new channel}}

test energy-judge-hand-over {gate phases over the upper bound fail} -body {
    failures [figures e_phases_pj 0.90 e_total_pj 1.39] 1.39 0.38 0.89
} -result {{gate phases between the hand bounds}}

test energy-judge-hand-under {gate phases under the lower bound fail} -body {
    failures [figures] 1.39 0.91 2.1
} -result {{gate phases between the hand bounds}}

test energy-judge-hand-swapped {bounds in the wrong order fail} -body {
    failures [figures] 1.39 2.1 0.38
} -returnCodes error -match glob -result {*is not below the upper bound*}

test energy-judge-missing {a figure that the bench did not print fails} -body {
    failures [dict remove [figures] e_wells_pj]
} -returnCodes error -result {figure e_wells_pj is missing}

test energy-judge-twice {a figure printed twice fails} -body {
    set found [figures]
    dict set found e_total_pj {1.39 1.39}
    failures $found
} -returnCodes error -result {figure e_total_pj is printed 2 times}

test energy-judge-nan {a figure that is not a number fails} -body {
    failures [figures e_total_pj nan]
} -returnCodes error -match glob -result {figure e_total_pj is not a number*}

cleanupTests
