#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# phase_skew.tcl    Phase skew and body trail of the gate drivers
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::skew

set options [dict create \
    -driver       [file join $root build cells gate_driver.spice] \
    -load         [file join $root build cells tg_switch.spice] \
    -plain-driver [file join $root build extracted plain_driver.spice] \
    -plain-load   [file join $root build cells plain_switch.spice] \
    -channel      [file join $root build extracted plain_channel.spice] \
    -out          [file join $root build skew] \
    -workers      0]
if {[llength $argv] % 2} {
    puts stderr "phase_skew: options come in pairs: $argv"
    exit 2
}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr "phase_skew: unknown option '$key'; options: [dict keys $options]"
        exit 2
    }
    dict set options $key $value
}
set out [dict get $options -out]

# Schematic bulk-switched gate, extracted plain gate
set netlists [dict create \
    bulk  [list [dict get $options -driver] [dict get $options -load]] \
    plain [list [dict get $options -plain-driver] [dict get $options -plain-load]]]
set channel      [dict get $options -channel]
set channel_cell plain_channel

set limit     150.0
set tolerance 2.0
set longest   2000.0
set corners   {bulk {tt ss_cold ss_hot} plain {tt ss_cold} channel {tt ss_cold}}
set check     tt

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

set failures {}
set decks {}
set folder [file join $out decks]
file delete -force $folder [file join $out runs]

dict for {kind paths} $netlists {
    lassign $paths driver load
    foreach corner [dict get $corners $kind] {
        if {[catch {
            lappend decks [ossamux::skew::deck $corner $kind $driver $load $folder meas]
        } message]} {
            lappend failures "$kind $corner: $message"
        }
    }

    # The check runs the same netlists again and finds the crossings in Tcl
    if {[catch {
        lappend decks [ossamux::skew::deck $check $kind $driver $load $folder wave]
    } message]} {
        lappend failures "$kind $check waveform check: $message"
    }
}

if {[catch {set gates [ossamux::skew::gate_groups $channel $channel_cell]} message]} {
    lappend failures "channel: $message"
} else {
    foreach corner [dict get $corners channel] {
        if {[catch {
            lappend decks [ossamux::skew::channel_deck $corner $channel $channel_cell $gates $folder meas]
        } message]} {
            lappend failures "$corner channel: $message"
        }
    }
    if {[catch {
        lappend decks [ossamux::skew::channel_deck $check $channel $channel_cell $gates $folder wave]
    } message]} {
        lappend failures "$check channel waveform check: $message"
    }
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

set runs [dict create]
if {[llength $decks] > 0 && [catch {
    set runs [ossamux::skew::simulate [file join $out runs] $decks [dict get $options -workers]]
} message]} {
    lappend failures "runs: $message"
}

# Figures by gate and corner, and the waveform checks at the check corner
set results [dict create]
set checked [dict create]
dict for {kind paths} $netlists {
    foreach corner [dict get $corners $kind] {
        set name ${kind}_${corner}_meas
        if {![dict exists $runs $name]} {
            continue
        }
        if {[catch {
            set values [ossamux::skew::measures [dict get $runs $name] [ossamux::skew::names $kind]]
            dict set results $kind $corner [ossamux::skew::figures $kind $values]
        } message]} {
            lappend failures "$kind $corner: $message"
        }
    }
    set name ${kind}_${check}_wave
    if {[dict exists $runs $name] && [catch {
        dict set checked $kind [ossamux::skew::from_waveform $kind \
            [ossamux::skew::wave_file [dict get $runs $name] $name]]
    } message]} {
        lappend failures "$kind $check waveform check: $message"
    }
}

set channel_results [dict create]
set channel_checked [dict create]
foreach corner [dict get $corners channel] {
    set name ${channel_cell}_${corner}_meas
    if {![dict exists $runs $name]} {
        continue
    }
    if {[catch {
        set values [ossamux::skew::measures [dict get $runs $name] [ossamux::skew::channel_names $gates]]
        dict set channel_results $corner [ossamux::skew::channel_figures $values $gates]
        if {$corner eq $check} {
            set channel_values $values
        }
    } message]} {
        lappend failures "$corner channel: $message"
    }
}
set name ${channel_cell}_${check}_wave
if {[dict exists $runs $name] && [catch {
    set channel_checked [ossamux::skew::channel_from_waveform \
        [ossamux::skew::wave_file [dict get $runs $name] $name] $gates]
} message]} {
    lappend failures "$check channel waveform check: $message"
}

# Every run that was asked for must have given its figures
dict for {kind paths} $netlists {
    foreach corner [dict get $corners $kind] {
        if {![dict exists $results $kind $corner]} {
            lappend failures "$kind $corner: no figures"
        }
    }
    if {![dict exists $checked $kind]} {
        lappend failures "$kind $check waveform check: no figures"
    }
}
foreach corner [dict get $corners channel] {
    if {![dict exists $channel_results $corner]} {
        lappend failures "$corner channel: no figures"
    }
}
if {[dict size $channel_checked] == 0} {
    lappend failures "$check channel waveform check: no figures"
}

# ----------------------------------------------------------------------------
# Driver outputs
# ----------------------------------------------------------------------------

set lines {}
set skews {}
set trails [dict create]
lappend lines "skew    en - en_b at 50 %, positive means en after en_b"
lappend lines "trail   ben - en and ben_b - en_b at 50 %, must be above 0"

foreach {kind title} {bulk "bulk-switched gate" plain "plain gate"} {
    lassign [dict get $netlists $kind] driver load
    lappend lines ""
    lappend lines $title
    lappend lines "driver  [file normalize $driver]"
    lappend lines "load    [file normalize $load]"
    set phases [ossamux::skew::phases $kind]
    set header [format "%-8s %-8s" corner sel]
    foreach phase $phases {
        append header [format " %9s" ${phase}_ps]
    }
    append header [format " %8s" skew_ps]
    foreach phase $phases {
        append header [format " %11s" ${phase}_10_90]
    }
    if {"ben" in $phases} {
        append header [format " %11s %11s" ben_trail ben_b_trail]
    }
    lappend lines $header
    if {![dict exists $results $kind]} {
        continue
    }

    dict for {corner figures} [dict get $results $kind] {
        set edge_skews [dict create]
        dict for {edge row} $figures {
            set text [format "%-8s %-8s" $corner $edge]
            foreach phase $phases {
                append text [format " %9.1f" [dict get $row ${phase}_ps]]
            }
            append text [format " %8.1f" [dict get $row skew_ps]]
            foreach phase $phases {
                append text [format " %11.1f" [dict get $row ${phase}_edge_ps]]
            }
            if {"ben" in $phases} {
                append text [format " %11.1f %11.1f" [dict get $row ben_trail_ps] [dict get $row ben_b_trail_ps]]
                foreach body {ben ben_b} {
                    dict set trails "$corner $edge $body" [dict get $row ${body}_trail_ps]
                }
            }
            lappend lines $text
            dict set edge_skews $edge [dict get $row skew_ps]
            lappend skews [dict get $row skew_ps]

            # an edge taken from the wrong sel transition lands about 5 ns off
            foreach phase $phases {
                set delay [dict get $row ${phase}_ps]
                if {$delay <= 0 || $delay > $longest} {
                    lappend failures [format "%s %s %s sel: %s delay %.1f ps lies outside 0 to %g ps" \
                        $kind $corner $edge $phase $delay $longest]
                }
            }
        }
        foreach broken [ossamux::skew::verdict $edge_skews $limit] {
            lappend failures "$kind $corner: $broken"
        }
        if {"ben" in $phases} {
            if {[catch {ossamux::skew::trail_verdict $figures} broken]} {
                lappend failures "$kind $corner: $broken"
            } else {
                foreach line $broken {
                    lappend failures "$kind $corner: $line"
                }
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Gates of the extracted channel
# ----------------------------------------------------------------------------

lappend lines ""
lappend lines "plain gate, channel"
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

# ----------------------------------------------------------------------------
# Summary and checks
# ----------------------------------------------------------------------------

lappend lines ""
if {[llength $skews] > 0} {
    lappend lines [format "worst skew %.1f ps, limit %g ps" [ossamux::skew::worst $skews] $limit]
}
if {[dict size $trails] > 0} {
    lassign [ossamux::skew::least_trail $trails] label least
    lappend lines [format "least body trail %.1f ps (%s), must be above 0" $least $label]
}

dict for {kind rows} $checked {
    lappend lines ""
    lappend lines "check of the $kind driver at $check, crossings from the waveform in Tcl (own run), tolerance $tolerance ps"
    dict for {edge row} $rows {
        dict for {figure found} $row {
            if {![dict exists $results $kind $check $edge $figure]} {
                lappend failures "$kind $check $edge $figure: no meas figure to check"
                continue
            }
            set measured [dict get $results $kind $check $edge $figure]
            set difference [expr {$found - $measured}]
            lappend lines [format "  %-8s %-14s meas %8.1f  waveform %8.1f  difference %6.2f" \
                $edge $figure $measured $found $difference]
            if {abs($difference) > $tolerance} {
                lappend failures [format "%s %s %s %s: waveform %.1f ps against meas %.1f ps" \
                    $kind $check $edge $figure $found $measured]
            }
        }
    }
}

if {[dict size $channel_checked] > 0 && [info exists channel_values]} {
    lappend lines ""
    lappend lines "check of the channel at $check, first gate of each group from the waveform (own run), tolerance $tolerance ps"
    dict for {edge row} $channel_checked {
        dict for {group found} $row {
            set measured [expr {([dict get $channel_values [string tolower "g_${group}_0_$edge"]] \
                - [dict get $channel_values sel_$edge]) * 1e12}]
            set difference [expr {$found - $measured}]
            lappend lines [format "  %-8s %-14s meas %8.1f  waveform %8.1f  difference %6.2f" \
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
