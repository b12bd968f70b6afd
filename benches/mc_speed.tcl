#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# mc_speed.tcl    Monte Carlo speed against one reset loop
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::loadercheck
package require ossamux::montecarlo
package require ossamux::pelgrom

set out     [file join $root build mc_speed]
set report  [file join $root doc reports mc_speed.rst]
set known 1
foreach {key value} $argv {
    switch -- $key {
        -out    { set out $value }
        -report { set report $value }
        default { set known 0 }
    }
}
if {[llength $argv] % 2 || !$known} {
    puts stderr "usage: mc_speed.tcl \[-out FOLDER\] \[-report PATH\]"
    exit 2
}
set counts  {40 200}
set default_workers [ossamux::ngspice::workers]
set default_source [expr {[info exists ::env(OSSAMUX_WORKERS)] && $::env(OSSAMUX_WORKERS) ne "" \
    ? "set by OSSAMUX_WORKERS" : "one a core"}]
if {[catch {exec nproc} cores] || ![string is integer -strict $cores] || $cores < 1} {
    puts stderr "mc_speed: the core count cannot be read from nproc"
    exit 1
}
set counts_of_workers [lsort -integer -unique [list $default_workers 2]]
set figures [ossamux::loadercheck::figures]

file delete -force $out
file mkdir $out
set bench_path [file join $out pair.sp]
set handle [open $bench_path w]
puts -nonewline $handle [ossamux::loadercheck::bench]
close $handle
set bench [ossamux::deck::bench $bench_path]

# ----------------------------------------------------------------------------
# Single-process loop
# ----------------------------------------------------------------------------

# One ngspice process loads tt_mm and repeats reset and the analysis, as in
# the forum thread. Its samples follow one random stream, not fixed seeds.
proc loop_deck {bench count} {
    set lines [list "* [string trimleft [dict get $bench title] {* }], reset loop of $count samples"]
    lappend lines {*}[ossamux::models::lines tt -variation mismatch]
    lappend lines ".temp 27" ".param vdd=1.8" {*}[dict get $bench body]
    lappend lines ".control" "set num_threads=1" "let run = 1" "while run <= $count" \
        {echo "@sample $&run"} "reset" {*}[dict get $bench control] "let run = run + 1" "end" \
        ".endc" ".end"
    return [join $lines \n]\n
}

proc sigmas {table figures} {
    set result {}
    foreach name $figures {
        set values {}
        dict for {seed row} $table {
            lappend values [dict get $row $name]
        }
        lappend result [ossamux::montecarlo::sigma $values]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

set rows {}
foreach count $counts {
    set start [clock milliseconds]
    set folder [file join $out loop_$count]
    set result [ossamux::ngspice::run $folder [list loop [loop_deck $bench $count]] -workers 1]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set samples [dict get $result loop samples]
    if {[dict size $samples] != $count} {
        puts stderr "mc_speed: the loop gave [dict size $samples] of $count samples"
        exit 1
    }
    set table [dict create]
    dict for {seed row} $samples {
        foreach name $figures {
            dict set table $seed $name [lindex [dict get $row $name] 0]
        }
    }
    set loop($count) $seconds
    lappend rows [list $count "reset loop" 1 $seconds {*}[sigmas $table $figures]]

    foreach workers $counts_of_workers {
        set start [clock milliseconds]
        set result [ossamux::montecarlo::run -bench $bench_path -samples $count \
            -figures $figures -folder [file join $out tool_${count}_$workers] -workers $workers]
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        lappend rows [list $count "ossamux mc" $workers $seconds \
            {*}[sigmas [dict get $result samples] $figures]]
    }
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

# sample k uses seed k in any worker, so the worker count must not change a sigma
foreach count $counts {
    set seen {}
    foreach item $rows {
        lassign $item samples run workers seconds sigma_n sigma_p
        if {$samples == $count && $run eq "ossamux mc"} {
            lappend seen [list $sigma_n $sigma_p]
        }
    }
    if {[llength [lsort -unique $seen]] != 1} {
        puts stderr "mc_speed: the sigmas of $count samples differ between worker counts: $seen"
        exit 1
    }
}

# The loop's two runs split its time into a start, mostly the kit's parse,
# and a time for each sample
set each  [expr {($loop(200) - $loop(40)) / 160.0}]
set start [expr {$loop(40) - 40 * $each}]
set estimates {}
foreach {key device w l gate drain} $ossamux::loadercheck::pairs {
    lappend estimates [expr {1000.0 * [ossamux::pelgrom::pair_sigma $device $w $l]}]
}
lassign $estimates estimate_n estimate_p

set lines {}
set title "Monte Carlo Speed against a Reset Loop"
set bar [string repeat = [string length $title]]
lappend lines $bar $title $bar ""
lappend lines "Generated by \`\`make mc-speed\`\` (\`\`tclsh benches/mc_speed.tcl\`\`) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]. Edit the script, not this file." ""
lappend lines "The machine has $cores cores (nproc). The tool ran with its default of $default_workers workers ($default_source) and with 2 workers." ""
lappend lines "1 Runs" "======" ""
lappend lines "Both runs use the loader check's bench: two pairs of identical nfet_01v8 and pfet_01v8 (W 1 um, L 0.5 um) at tt_mm, with one operating point and one print in each sample. The reset loop is the single-process loop of the forum thread \"Mismatch simulation and energy measurement in ngspice for sky130\": one ngspice process loads section tt_mm once and repeats reset and the analysis, so its samples follow one random stream. The tool splits the seeds 1 to N among its workers, one ngspice process each, and each worker repeats setseed, reset and the analysis over its share. The times are wall-clock seconds of each whole run, the kit's parse included. The sigmas are those of each pair's current difference referred to the gate, in mV." ""
lappend lines "The results are given in the following table." ""
set widths {8 12 8 10 8 14 14}
proc row {widths args} {
    set cells {}
    foreach width $widths value $args {
        lappend cells [format %-${width}s $value]
    }
    return [string trimright [join $cells " "]]
}
set rule [row $widths {*}[lmap width $widths {string repeat = [expr {$width - 1}]}]]
lappend lines $rule [row $widths Samples Run Workers Seconds Ratio "Sigma n (mV)" "Sigma p (mV)"] $rule
foreach item $rows {
    lassign $item count run workers seconds sigma_n sigma_p
    lappend lines [row $widths $count $run $workers [format %.2f $seconds] \
        [format %.2f [expr {$loop($count) / $seconds}]] [format %.3f $sigma_n] [format %.3f $sigma_p]]
}
lappend lines $rule ""
lappend lines "2 Reading" "=========" ""
# Measured ratio of each tool run, by sample and worker count
foreach item $rows {
    lassign $item count run workers seconds
    if {$run ne "reset loop"} {
        set ratio($count,$workers) [expr {$loop($count) / $seconds}]
    }
}
set bounds {}
set beyond {}
foreach count $counts {
    foreach workers $counts_of_workers {
        set share [expr {ceil(double($count) / $workers)}]
        set bound [expr {($start + $count * $each) / ($start + $share * $each)}]
        lappend bounds [format "%.2f for %d samples on %d workers" $bound $count $workers]
        if {$ratio($count,$workers) > $bound} {
            lappend beyond [format "%d samples on %d workers (%.2f)" $count $workers $ratio($count,$workers)]
        }
    }
}
if {[llength $beyond]} {
    set spread "In this run [join $beyond {, }] went past the estimate, so the times of single processes varied here by more than that margin; each row is one run, not a mean of repeats."
} else {
    set spread "No run of this bench went past its estimate; each row is one run, not a mean of repeats."
}
lappend lines "The ratio is the reset loop's time over the run's time for the same sample count, so a ratio above 1 means that the tool was faster. From the loop's two runs, one process spends about [format %.1f $start] s before its first sample and [format %.0f [expr {1000 * $each}]] ms on each sample. Every worker of the tool pays that start again, so the tool gains only where the samples outweigh it. If every process took that same start, the ratio would stay below [join $bounds {, }]; parallel parses also share the memory bandwidth, which the estimate leaves out. $spread" ""
lappend lines "The Pelgrom estimates of the two pairs are [format %.3f $estimate_n] mV (n) and [format %.3f $estimate_p] mV (p). A sigma of 40 samples carries about 11 % of sampling error and one of 200 samples about 5 %. The tool's sigmas do not depend on the worker count, because sample k uses seed k in any worker, while the loop's stream gives other draws than the seeds. The loop sets no seed, so ngspice chooses one itself and the loop's draws, and its sigmas, are not repeated from one run of this bench to the next."
file mkdir [file dirname $report]
set handle [open $report w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]
