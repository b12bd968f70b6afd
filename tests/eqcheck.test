# ----------------------------------------------------------------------------
# eqcheck.test    Judge and decks of the equation check
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::eqcheck

set table_path [file join $root lib ossamux fit_table.txt]
set sizes_path [file join $root cells sizes.txt]
set scratch [file join $root build test eqcheck]
file mkdir $scratch

proc row {name equation simulation {tolerance 0.1}} {
    return [list $name $equation $simulation $tolerance tt]
}

# ----------------------------------------------------------------------------
# Judge
# ----------------------------------------------------------------------------

test eqcheck-1.1 {equal figures pass} -body {
    ossamux::eqcheck::judge [list [row ron 300.0 300.0]]
} -result {}

test eqcheck-1.2 {just inside the tolerance passes, above and below} -body {
    ossamux::eqcheck::judge [list [row high 109.999 100.0] [row low 90.001 100.0]]
} -result {}

test eqcheck-1.3 {just past the tolerance above fails} -body {
    llength [ossamux::eqcheck::judge [list [row high 110.001 100.0]]]
} -result 1

test eqcheck-1.4 {just past the tolerance below fails} -body {
    llength [ossamux::eqcheck::judge [list [row low 89.999 100.0]]]
} -result 1

test eqcheck-1.5 {a swapped sign fails} -body {
    llength [ossamux::eqcheck::judge [list [row charge -1.2e-14 1.2e-14 0.2]]]
} -result 1

test eqcheck-1.6 {a factor of 2 fails either way at the widest tolerance} -body {
    llength [ossamux::eqcheck::judge [list [row twice 2.0 1.0 0.25] [row half 1.0 2.0 0.25]]]
} -result 2

test eqcheck-1.7 {only the failing row of several is named} -body {
    set broken [ossamux::eqcheck::judge [list [row good 1.0 1.0] [row bad 3.0 1.0] [row fine 1.05 1.0]]]
    list [llength $broken] [string match "bad:*" [lindex $broken 0]]
} -result {1 1}

test eqcheck-1.8 {a simulation of zero fails} -body {
    ossamux::eqcheck::judge [list [row leak 1e-9 0]]
} -result {{leak: the simulation reads 0}}

test eqcheck-1.9 {a figure that is no number fails} -body {
    llength [ossamux::eqcheck::judge [list [row ron 300 {}] [row ron_p abc 10] [row ron_n 1 nan]]]
} -result 3

test eqcheck-1.10 {no rows fail} -body {
    ossamux::eqcheck::judge {}
} -result {{no point was compared}}

# ----------------------------------------------------------------------------
# Points and decks
# ----------------------------------------------------------------------------

test eqcheck-2.1 {every tolerance catches a factor of 2} -body {
    set wide {}
    foreach {name corner equation tolerance} $ossamux::eqcheck::points {
        if {!($tolerance > 0 && $tolerance < 0.5)} {
            lappend wide $name
        }
    }
    set wide
} -result {}

test eqcheck-2.2 {the tt deck holds its points and no other corner's} -body {
    set netlist [file join $scratch plain_switch.spice]
    set handle [open $netlist w]
    puts $handle [ossamux::netlist::plain_switch [ossamux::sizes::load $sizes_path]]
    close $handle
    set bench [ossamux::eqcheck::bench tt $netlist]
    set text [join [concat [dict get $bench body] [dict get $bench control]] \n]
    list [regexp {x_ron_n } $text] [regexp {meas tran charge_dummy_n integ} $text] \
        [regexp {ron_switch} $text] [regexp {mismatch} $text] [regexp {tran 2p 4n} $text]
} -result {1 1 0 0 1}

test eqcheck-2.3 {the dummy point swings its gate on} -body {
    set bench [ossamux::eqcheck::bench tt [file join $scratch plain_switch.spice]]
    set line [lsearch -inline [dict get $bench body] "vg_charge_dummy_n *"]
    regexp {pwl\(0 0 1n 0 1.2n 1.8\)} $line
} -result 1

test eqcheck-2.4 {an unknown equation fails} -setup {
    set saved $ossamux::eqcheck::points
    lappend ossamux::eqcheck::points odd tt {odd 0.9} 0.1
} -body {
    ossamux::eqcheck::bench tt [file join $scratch plain_switch.spice]
} -cleanup {
    set ossamux::eqcheck::points $saved
} -returnCodes error -result {point odd has an unknown equation 'odd'}

test eqcheck-2.5 {the dummy's expected charge has the opposite sign of turn-off} -body {
    set table [ossamux::equations::read_table $table_path]
    set sizes [ossamux::sizes::load $sizes_path]
    set off [ossamux::eqcheck::expected $table $sizes a tt {charge nfet_01v8 0.9 off}]
    set on [ossamux::eqcheck::expected $table $sizes b tt {charge nfet_01v8 0.9 on}]
    list [expr {$off < 0}] [expr {abs($on + $off) < 1e-30}]
} -result {1 1}

test eqcheck-2.6 {the mismatch bench prints one difference a sample} -body {
    set text [ossamux::eqcheck::MismatchBench]
    set bench [ossamux::deck::parse $text]
    llength [lsearch -all [dict get $bench control] {echo "delta_pct = *}]
} -result 1

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

test eqcheck-3.1 {a missing table fails before any run} -body {
    ossamux::eqcheck::run [file join $scratch none.txt] $sizes_path $scratch
} -returnCodes error -match glob -result {fitted table * cannot be read}

test eqcheck-3.2 {a garbled sizes file fails before any run} -body {
    ossamux::eqcheck::run $table_path [file join $root tests cases sizes_garbled.txt] $scratch
} -returnCodes error -match glob -result {*sizes_garbled.txt:13: size 'nfet_w' is not a*}

test eqcheck-3.3 {a corner missing from the table fails} -body {
    set path [file join $scratch tt_only.txt]
    set handle [open $table_path r]
    set lines [lsearch -all -inline -not [split [read $handle] \n] {ff_hot *}]
    close $handle
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    set table [ossamux::equations::read_table $path]
    ossamux::eqcheck::expected $table [ossamux::sizes::load $sizes_path] leakage ff_hot {leakage}
} -returnCodes error -result {the fitted table has no corner 'ff_hot'}

# ----------------------------------------------------------------------------
# Decks asked for
# ----------------------------------------------------------------------------

# The runner is replaced by one that keeps the job names and stops the run,
# so these take no ngspice run.
proc asking {body} {
    rename ::ossamux::ngspice::run ::real_ngspice_run
    proc ::ossamux::ngspice::run {folder jobs args} {
        set ::asked [lmap {name text} $jobs {set name}]
        return -code error "stopped before ngspice"
    }
    set ::asked {}
    catch {uplevel 1 $body} message
    rename ::ossamux::ngspice::run {}
    rename ::real_ngspice_run ::ossamux::ngspice::run
    return [list $::asked $message]
}

test eqcheck-4.1 {the run asks for one deck a corner} -body {
    asking {ossamux::eqcheck::run $table_path $sizes_path [file join $scratch asked]}
} -result {{check_tt check_ss_cold check_ss_hot check_ff_hot} {stopped before ngspice}}

test eqcheck-4.2 {a mismatch point adds no deck, a second point at a corner adds none} -setup {
    set saved $ossamux::eqcheck::points
    set ossamux::eqcheck::points {
        ron_n           tt       {ron nfet_01v8 0.3 rail}              0.10
        mismatch        ff_hot   {mismatch 0.9}                        0.25
        ron_p           tt       {ron pfet_01v8 1.5 rail}              0.10
    }
} -body {
    asking {ossamux::eqcheck::run $table_path $sizes_path [file join $scratch asked_mismatch]}
} -cleanup {
    set ossamux::eqcheck::points $saved
} -result {check_tt {stopped before ngspice}}

cleanupTests
