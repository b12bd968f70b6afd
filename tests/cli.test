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

cleanupTests
