# ----------------------------------------------------------------------------
# cli.test    Subcommands of bin/ossamux
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build test cli]
file delete -force $scratch
file mkdir $scratch

# one tt_mm section that draws a resistor of 1000 Ohm and sigma 100 Ohm
set library [file join $root tests cases library_drawn_resistor.spice]
set bench   [file join $root tests cases drawn_resistor.sp]

# Exit status and output of one bin/ossamux call
proc ossamux {args} {
    global root
    set status [catch {exec tclsh [file join $root bin ossamux] {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        return [list $code [regsub {\nchild process exited abnormally$} $output {}]]
    }
    return [list 0 $output]
}

test cli-mc {mc prints each figure's count, mean and sigma and names the CSV} -body {
    lassign [ossamux mc $bench -figures ohms -library $library -samples 12 -workers 2 \
        -out [file join $scratch mc]] status output
    set row [lsearch -inline [split $output \n] "ohms *"]
    list $status [lindex $row 1] [expr {abs([lindex $row 2] - 1000) < 100}] \
        [string match "*samples in [file join $scratch mc samples.csv]*" $output]
} -result {0 12 1 1}

test cli-mc-repeat {two mc runs of the same seeds print the same figures} -body {
    lassign [ossamux mc $bench -figures ohms -library $library -samples 6 -workers 3 \
        -out [file join $scratch first]] status first
    lassign [ossamux mc $bench -figures ohms -library $library -samples 6 -workers 1 \
        -out [file join $scratch second]] status second
    expr {[lindex [split $first \n] 1] eq [lindex [split $second \n] 1]}
} -result 1

test cli-mc-commas {mc takes figure names split by commas, as bench does} -body {
    ossamux mc $bench -figures ohms,absent -library $library -samples 2 -workers 1 \
        -out [file join $scratch commas]
} -match glob -result {1 {ossamux: *figure absent is missing in sample 1}}

test cli-mc-spaces {mc refuses figure names split by spaces, naming them} -body {
    ossamux mc $bench -figures {ohms volts} -library $library -samples 2 -workers 1 \
        -out [file join $scratch spaces]
} -match glob -result {2 {ossamux: -figures takes names split by commas, not 'ohms volts'*}}

test cli-mc-trailing-comma {mc refuses an empty figure name after a comma} -body {
    lindex [ossamux mc $bench -figures ohms, -library $library -samples 2 -workers 1 \
        -out [file join $scratch comma]] 0
} -result 2

test cli-mc-one-sample {mc of one sample prints its value with no sigma} -body {
    lassign [ossamux mc $bench -figures ohms -library $library -samples 1 -first 3 -workers 1 \
        -out [file join $scratch one]] status output
    set row [lsearch -inline [split $output \n] "ohms *"]
    list $status [lrange $row 1 1] [lindex $row 3] [expr {[lindex $row 2] == [lindex $row 4]}]
} -result {0 1 - 1}

test cli-mc-no-bench {mc without a bench prints the usage} -body {
    lindex [ossamux mc -figures ohms] 0
} -result 2

test cli-mc-missing-bench {mc of a bench that is not there fails, naming it} -body {
    ossamux mc [file join $scratch absent.sp] -figures ohms -library $library
} -match glob -result {1 {ossamux: bench */absent.sp cannot be read}}

test cli-mc-unknown-option {mc with an unknown option prints the usage} -body {
    lindex [ossamux mc $bench -figures ohms -seeds 3] 0
} -result 2

test cli-mc-kit {mc with a kit that is not on this machine fails, naming it} -body {
    lassign [ossamux mc $bench -figures ohms -kit nokit -out [file join $scratch nokit]] status output
    list $status [string match *nokit* $output]
} -result {1 1}

test cli-mc-missing-figure {mc of a figure that the bench does not print fails} -body {
    lassign [ossamux mc $bench -figures volts -library $library -samples 2 \
        -out [file join $scratch volts]] status output
    list $status [string match "*figure volts is missing in sample 1*" $output]
} -result {1 1}

test cli-check-loader-garbled {check-loader with options that are not pairs prints the usage} -body {
    lindex [ossamux check-loader -workers] 0
} -result 2

# ----------------------------------------------------------------------------
# Fit, size and check-equations
# ----------------------------------------------------------------------------

test cli-size-missing-table {size with a table that is not there fails, naming it} -body {
    ossamux size -table [file join $scratch absent.txt] -write [file join $scratch sizes.txt] \
        -report [file join $scratch sizing.rst] -out [file join $scratch sizing]
} -match glob -result {1 {ossamux: fitted table */absent.txt cannot be read}}

test cli-size-writes-nothing-on-failure {a size run that cannot start leaves no sizes file or report} -body {
    ossamux size -table [file join $scratch absent.txt] -write [file join $scratch sizes.txt] \
        -report [file join $scratch sizing.rst] -out [file join $scratch sizing]
    list [file exists [file join $scratch sizes.txt]] [file exists [file join $scratch sizing.rst]]
} -result {0 0}

test cli-size-garbled-sizes {size with a garbled sizes file fails, naming it} -body {
    lassign [ossamux size -sizes [file join $root tests cases sizes_garbled.txt] \
        -write [file join $scratch sizes.txt] -report [file join $scratch sizing.rst] \
        -out [file join $scratch sizing]] status output
    list $status [string match "*sizes_garbled.txt*" $output]
} -result {1 1}

test cli-size-unknown-option {size with an unknown option prints the usage} -body {
    lindex [ossamux size -rounds 5] 0
} -result 2

test cli-fit-unknown-option {fit with an unknown option prints the usage} -body {
    lindex [ossamux fit [file join $scratch table.txt] -corner tt] 0
} -result 2

test cli-fit-kit {fit with PDK_ROOT on a kit that is not there fails} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $scratch nokit]
} -body {
    lassign [ossamux fit [file join $scratch table.txt] -out [file join $scratch fit]] status output
    list $status [string match "*cannot be read*" $output] [file exists [file join $scratch table.txt]]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {1 1 0}

test cli-check-equations-missing-table {check-equations with no table cannot run and fails} -body {
    ossamux check-equations -table [file join $scratch absent.txt] -out [file join $scratch equations]
} -match glob -result {1 {check-equations: cannot run: fitted table */absent.txt cannot be read}}

# ----------------------------------------------------------------------------
# bench and the subcommand word
# ----------------------------------------------------------------------------

set probe [file join $root tests cases passive_probe.spice]
set passives [file join $root tests cases passives.sp]

test cli-bench-commas {bench prints each figure split by commas once a corner} -body {
    lassign [ossamux bench $passives -netlist $probe -figures r_ohm,c_ff -workers 1 \
        -out [file join $scratch bench_commas]] status output
    list $status [llength [split $output \n]] [lindex $output 1] [lindex $output 4]
} -result {0 2 r_ohm c_ff}

test cli-bench-spaces {bench refuses figure names split by spaces, as mc does} -body {
    ossamux bench $passives -netlist $probe -figures {r_ohm c_ff} -workers 1 \
        -out [file join $scratch bench_spaces]
} -match glob -result {2 {ossamux: -figures takes names split by commas, not 'r_ohm c_ff'*}}

test cli-bench-printed-twice {bench refuses a figure printed twice, as mc does} -body {
    ossamux bench [file join $root tests cases cli_bench_twice.sp] -netlist $probe -figures r_ohm \
        -workers 1 -out [file join $scratch bench_twice]
} -match glob -result {1 {ossamux: tt: figure r_ohm is printed 2 times (see *cli_bench_twice_tt.log)}}

test cli-unknown-subcommand {an unknown subcommand is refused, naming the word} -body {
    ossamux frob -out [file join $scratch frob]
} -match glob -result {2 {ossamux: unknown subcommand 'frob'*usage: ossamux netlist*}}

test cli-no-subcommand {no subcommand is refused with the usage} -body {
    ossamux
} -match glob -result {2 {ossamux: no subcommand given*usage: ossamux netlist*}}

# ----------------------------------------------------------------------------
# mc-speed report
# ----------------------------------------------------------------------------

test cli-mc-speed-counts {the speed report names the worker count and the core count apart} -body {
    set report [file join $scratch mc_speed.rst]
    set saved [expr {[info exists ::env(OSSAMUX_WORKERS)] ? $::env(OSSAMUX_WORKERS) : ""}]
    set ::env(OSSAMUX_WORKERS) 3
    set status [catch {exec tclsh [file join $root benches mc_speed.tcl] \
        -out [file join $scratch mc_speed] -report $report 2>@1} output]
    if {$saved eq ""} {
        unset ::env(OSSAMUX_WORKERS)
    } else {
        set ::env(OSSAMUX_WORKERS) $saved
    }
    set handle [open $report r]
    set text [read $handle]
    close $handle
    list $status [regexp "The machine has [exec nproc] cores \\(nproc\\)" $text] \
        [regexp {default of 3 workers \(set by OSSAMUX_WORKERS\)} $text] \
        [regexp {\n40 +ossamux mc +3 } $text] [regexp {of 3 cores} $text]
} -result {0 1 1 1 0}

cleanupTests
