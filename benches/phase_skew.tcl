#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# phase_skew.tcl    Phase skew of the extracted gate driver
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::skew

set options [dict create \
    -driver [file join $root build extracted gate_driver.spice] \
    -load   [file join $root build cells tg_switch.spice] \
    -channel [file join $root build extracted mux_channel.spice] \
    -out    [file join $root build skew]]
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr "phase_skew: unknown option '$key'; options: [dict keys $options]"
        exit 2
    }
    dict set options $key $value
}
set driver [dict get $options -driver]
set load   [dict get $options -load]
set channel [dict get $options -channel]
set out    [dict get $options -out]

set limit     150.0
set tolerance 2.0
set longest   2000.0
set corners   {tt ss_cold}
set check     tt

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

set failures {}
set results [dict create]
foreach corner $corners {
    if {[catch {
        set deck [ossamux::skew::deck $corner $driver $load [file join $out $corner] meas]
        set result [ossamux::skew::simulate $deck]
        set values [ossamux::skew::measures $result [ossamux::skew::names]]
        dict set results $corner [ossamux::skew::figures $values]
    } message]} {
        lappend failures "$corner: $message"
    }
}

# Gates of the extracted channel, where wiring separates each gate from
# the driver output
set channel_results [dict create]
if {[catch {set gates [ossamux::skew::gate_groups $channel mux_channel]} message]} {
    lappend failures "channel: $message"
} else {
    foreach corner $corners {
        if {[catch {
            set deck [ossamux::skew::channel_deck $corner $channel $gates [file join $out ${corner}_channel] meas]
            set result [ossamux::skew::simulate $deck]
            set values [ossamux::skew::measures $result [ossamux::skew::channel_names $gates]]
            dict set channel_results $corner [ossamux::skew::channel_figures $values $gates]
            if {$corner eq $check} {
                set channel_values $values
            }
        } message]} {
            lappend failures "$corner channel: $message"
        }
    }
}

# Check the measure on the same netlist, in its own run with crossings found
# in Tcl: the schematic lacks junction areas and wiring, and its skew differs
# by about as much as a halved skew would.
set checked {}
if {[dict exists $results $check] && [catch {
    set deck [ossamux::skew::deck $check $driver $load [file join $out ${check}_wave] wave]
    ossamux::skew::simulate $deck
    set checked [ossamux::skew::from_waveform [file join $out ${check}_wave worker_0 wave.txt]]
} message]} {
    lappend failures "$check waveform check: $message"
}

# The channel measures are checked the same way, on the first gate of
# each group
set channel_checked {}
if {[dict exists $channel_results $check] && [catch {
    set deck [ossamux::skew::channel_deck $check $channel $gates [file join $out ${check}_channel_wave] wave]
    ossamux::skew::simulate $deck
    set channel_checked [ossamux::skew::channel_from_waveform \
        [file join $out ${check}_channel_wave worker_0 wave.txt] $gates]
} message]} {
    lappend failures "$check channel waveform check: $message"
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

set lines {}
lappend lines "driver  [file normalize $driver]"
lappend lines "load    [file normalize $load]"
lappend lines "skew    en - en_b at 50 %, positive means en after en_b"
lappend lines ""
lappend lines [format "%-8s %-8s %8s %8s %9s %12s %12s" \
    corner sel en_ps en_b_ps skew_ps en_10_90_ps en_b_10_90_ps]
set skews {}
dict for {corner figures} $results {
    set edge_skews [dict create]
    dict for {edge row} $figures {
        lappend lines [format "%-8s %-8s %8.1f %8.1f %9.1f %12.1f %12.1f" $corner $edge \
            [dict get $row en_ps] [dict get $row en_b_ps] [dict get $row skew_ps] \
            [dict get $row en_edge_ps] [dict get $row en_b_edge_ps]]
        dict set edge_skews $edge [dict get $row skew_ps]
        lappend skews [dict get $row skew_ps]

        # an edge taken from the wrong sel transition lands about 5 ns off
        foreach net {en en_b} {
            set delay [dict get $row ${net}_ps]
            if {$delay <= 0 || $delay > $longest} {
                lappend failures [format "%s %s sel: %s delay %.1f ps lies outside 0 to %g ps" \
                    $corner $edge $net $delay $longest]
            }
        }
    }
    foreach broken [ossamux::skew::verdict $edge_skews $limit] {
        lappend failures "$corner: $broken"
    }
}

if {[dict size $channel_results] > 0} {
    lappend lines ""
    lappend lines "channel [file normalize $channel]"
    lappend lines "gate delays at the devices, least / mean / greatest in ps; skews of the means"
    lappend lines [format "%-8s %-8s %-20s %-20s %-20s %-20s %9s %9s %9s" corner sel \
        main_n dummy_n main_p dummy_p n_p_ps n_dum_ps p_dum_ps]
    dict for {corner figures} $channel_results {
        dict for {edge row} $figures {
            set cells {}
            foreach group {main_n dummy_n main_p dummy_p} {
                lassign [dict get $row $group] least greatest mean
                lappend cells [format "%5.0f/%5.0f/%5.0f" $least $mean $greatest]
            }
            lappend lines [format "%-8s %-8s %-20s %-20s %-20s %-20s %9.1f %9.1f %9.1f" \
                $corner $edge {*}$cells [dict get $row nfet_pfet_ps] \
                [dict get $row nfet_dummy_ps] [dict get $row pfet_dummy_ps]]
            foreach figure {nfet_pfet_ps nfet_dummy_ps pfet_dummy_ps} {
                set value [dict get $row $figure]
                lappend skews $value
                if {abs($value) > $limit} {
                    lappend failures [format "%s %s sel channel %s: |%.1f| ps over %g ps" \
                        $corner $edge $figure $value $limit]
                }
            }
            if {$edge eq "falling" && [dict get $row nfet_pfet_ps] > 0} {
                lappend failures [format "%s falling sel channel: main nfet %.1f ps after main pfet" \
                    $corner [dict get $row nfet_pfet_ps]]
            }
        }
    }
}

if {[llength $skews] > 0} {
    lappend lines ""
    lappend lines [format "worst skew %.1f ps, limit %g ps" [ossamux::skew::worst $skews] $limit]
}

if {[dict size $checked] > 0} {
    lappend lines ""
    lappend lines "check at $check, crossings from the waveform in Tcl (own run), tolerance $tolerance ps"
    dict for {edge row} $checked {
        foreach figure {en_ps en_b_ps skew_ps} {
            set measured [dict get $results $check $edge $figure]
            set found [dict get $row $figure]
            set difference [expr {$found - $measured}]
            lappend lines [format "  %-8s %-8s meas %8.1f  waveform %8.1f  difference %6.2f" \
                $edge $figure $measured $found $difference]
            if {abs($difference) > $tolerance} {
                lappend failures [format "%s %s %s: waveform %.1f ps against meas %.1f ps" \
                    $check $edge $figure $found $measured]
            }
        }
    }
}

if {[dict size $channel_checked] > 0} {
    lappend lines ""
    lappend lines "check at $check, first gate of each group from the channel waveform (own run), tolerance $tolerance ps"
    dict for {edge row} $channel_checked {
        dict for {group found} $row {
            set measured [expr {([dict get $channel_values [string tolower "g_${group}_0_$edge"]] \
                - [dict get $channel_values sel_$edge]) * 1e12}]
            set difference [expr {$found - $measured}]
            lappend lines [format "  %-8s %-8s meas %8.1f  waveform %8.1f  difference %6.2f" \
                $edge $group $measured $found $difference]
            if {abs($difference) > $tolerance} {
                lappend failures [format "%s %s %s gate: waveform %.1f ps against meas %.1f ps" \
                    $check $edge $group $found $measured]
            }
        }
    }
}

foreach failure $failures {
    lappend lines "FAIL $failure"
}
lappend lines [expr {[llength $failures] == 0 ? "phase skew: pass" : "phase skew: FAIL"}]

file mkdir $out
set handle [open [file join $out phase_skew.txt] w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]
exit [expr {[llength $failures] > 0}]
