# ----------------------------------------------------------------------------
# bench.test    Bench runner through the loader
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::bench

set scratch [file join $root build test bench]
file delete -force $scratch
file mkdir $scratch

set cases   [file join $root tests cases]
set probe   [file join $cases passive_probe.spice]
set bench   [file join $cases passives.sp]

test bench-corners {one job a corner, the high-resistance corner reads higher} -body {
    set result [ossamux::bench::run $bench -corners {tt ss_hot} -netlists [list $probe] \
        -figures {r_ohm c_ff} -folder [file join $scratch corners] -workers 2]
    set tt [dict get $result tt r_ohm]
    set hot [dict get $result ss_hot r_ohm]
    list [llength $tt] [expr {$hot > 1.05 * $tt}] [file exists [dict get $result tt log]]
} -result {1 1 1}

test bench-missing-figure {a figure the bench does not print fails} -body {
    ossamux::bench::run $bench -corners tt -netlists [list $probe] \
        -figures {r_ohm gain_db} -folder [file join $scratch missing]
} -returnCodes error -match glob -result {passives at tt: figure gain_db is missing*}

test bench-no-crossing {a failed measure voids the run} -body {
    ossamux::bench::run [file join $cases benchrun_no_crossing.sp] -corners tt \
        -netlists [list $probe] -figures never -folder [file join $scratch crossing]
} -returnCodes error -match glob -result {*never*out of interval*}

test bench-no-netlist {a run without a netlist fails} -body {
    ossamux::bench::run $bench -corners tt -figures r_ohm -folder [file join $scratch none]
} -returnCodes error -result {no netlist given}

test bench-no-folder {a run without a run folder fails} -body {
    ossamux::bench::run $bench -corners tt -netlists [list $probe] -figures r_ohm
} -returnCodes error -result {no run folder given}

test bench-missing-netlist {a netlist that cannot be read fails} -body {
    ossamux::bench::run $bench -corners tt -netlists [list [file join $cases nothing.spice]] \
        -figures r_ohm -folder [file join $scratch unread]
} -returnCodes error -match glob -result {netlist *nothing.spice cannot be read}

test bench-garbled {a bench that sets its own corner fails} -body {
    set path [file join $scratch garbled.sp]
    set handle [open $path w]
    puts $handle "* garbled\n.lib /nowhere tt\nvss vss 0 0\n.end"
    close $handle
    ossamux::bench::run $path -corners tt -netlists [list $probe] -figures r_ohm \
        -folder [file join $scratch garbled]
} -returnCodes error -match glob -result {*must not carry '.lib'*}

test bench-unknown-corner {a corner the loader does not know fails} -body {
    ossamux::bench::run $bench -corners nokit_hot -netlists [list $probe] -figures r_ohm \
        -folder [file join $scratch corner]
} -returnCodes error -match glob -result {*nokit_hot*}

test bench-values {one number for each name} -body {
    ossamux::bench::values {gap_ns 1.0 overlap_pc -0.002 log run.log} {overlap_pc gap_ns}
} -result {overlap_pc -0.002 gap_ns 1.0}

test bench-values-missing {a figure that was not printed fails} -body {
    ossamux::bench::values {gap_ns 1.0} {gap_ns overlap_pc}
} -returnCodes error -result {figure overlap_pc is missing}

test bench-values-twice {a figure printed twice fails} -body {
    ossamux::bench::values {gap_ns {1.0 1.1}} gap_ns
} -returnCodes error -result {figure gap_ns is printed 2 times}

test bench-values-empty {a figure printed without a value fails} -body {
    ossamux::bench::values {gap_ns {{}}} gap_ns
} -returnCodes error -result {figure gap_ns is not a number: ''}

test bench-values-nan {a figure of nan fails} -body {
    ossamux::bench::values {gap_ns nan} gap_ns
} -returnCodes error -result {figure gap_ns is not a number: 'nan'}

test bench-cli-usage {the command without a bench prints its usage} -body {
    set status [catch {exec tclsh [file join $root bin ossamux] bench 2>@1} output]
    list $status [string match "*usage: ossamux*" $output]
} -result {1 1}

cleanupTests
