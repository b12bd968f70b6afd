#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# phase_skew.tcl    Phase skew and body trails of the gate driver
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::skew
package require ossamux::models

set options [dict create \
    -driver           [file join $root build cells gate_driver.spice] \
    -load             [file join $root build cells tg_switch.spice] \
    -extracted-driver [file join $root build extracted gate_driver.spice] \
    -channel          [file join $root build extracted mux_channel.spice] \
    -out              [file join $root build skew] \
    -workers          0]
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

# Both views of the driver load the tg_switch schematic
set drivers [dict create \
    schematic [dict get $options -driver] \
    extracted [dict get $options -extracted-driver]]
set load         [dict get $options -load]
set channel      [dict get $options -channel]
set channel_cell mux_channel

set limit     150.0
set tolerance 2.0
set longest   2000.0
set corners   [ossamux::models::corners locked]
set check     tt

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

set failures {}
set decks {}
set folder [file join $out decks]
file delete -force $folder [file join $out runs]

dict for {view driver} $drivers {
    foreach corner $corners {
        if {[catch {
            lappend decks [ossamux::skew::deck $corner $view $driver $load $folder meas]
        } message]} {
            lappend failures "$view $corner: $message"
        }
    }

    # The check runs the same netlists again and finds the crossings in Tcl
    if {[catch {
        lappend decks [ossamux::skew::deck $check $view $driver $load $folder wave]
    } message]} {
        lappend failures "$view $check waveform check: $message"
    }
}

if {[catch {set gates [ossamux::skew::gate_groups $channel $channel_cell]} message]} {
    lappend failures "channel: $message"
} else {
    foreach corner $corners {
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

# Figures by view and corner, and the waveform checks at the check corner
set results [dict create]
set checked [dict create]
dict for {view driver} $drivers {
    foreach corner $corners {
        set name ${view}_${corner}_meas
        if {![dict exists $runs $name]} {
            continue
        }
        if {[catch {
            set values [ossamux::skew::measures [dict get $runs $name] [ossamux::skew::names]]
            dict set results $view $corner [ossamux::skew::figures $values]
        } message]} {
            lappend failures "$view $corner: $message"
        }
    }
    set name ${view}_${check}_wave
    if {[dict exists $runs $name] && [catch {
        dict set checked $view [ossamux::skew::from_waveform \
            [ossamux::skew::wave_file [dict get $runs $name] $name]]
    } message]} {
        lappend failures "$view $check waveform check: $message"
    }
}

set channel_results [dict create]
set channel_checked [dict create]
foreach corner $corners {
    set name ${channel_cell}_${corner}_meas
    if {![dict exists $runs $name]} {
        continue
    }
    if {[catch {
        set values [ossamux::skew::measures [dict get $runs $name] [ossamux::skew::channel_names $gates]]
        dict set channel_results $corner [ossamux::skew::channel_figures $values $gates]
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
dict for {view driver} $drivers {
    foreach corner $corners {
        if {![dict exists $results $view $corner]} {
            lappend failures "$view $corner: no figures"
        }
    }
    if {![dict exists $checked $view]} {
        lappend failures "$view $check waveform check: no figures"
    }
}
foreach corner $corners {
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
set skews [dict create]
set trails [dict create]
lappend lines "skew    en - en_b at 50 %, positive means en after en_b"
lappend lines "trail   ben - en and ben_b - en_b at 50 %, must be above 0"

set phases [ossamux::skew::phases]
dict for {view driver} $drivers {
    lappend lines ""
    lappend lines "gate_driver $view, tg_switch schematic as load"
    lappend lines "driver  [file normalize $driver]"
    lappend lines "load    [file normalize $load]"
    set header [format "%-8s %-8s" corner sel]
    foreach phase $phases {
        append header [format " %9s" ${phase}_ps]
    }
    append header [format " %8s" skew_ps]
    foreach phase $phases {
        append header [format " %11s" ${phase}_10_90]
    }
    append header [format " %11s %11s" ben_trail ben_b_trail]
    lappend lines $header
    if {![dict exists $results $view]} {
        continue
    }

    dict for {corner figures} [dict get $results $view] {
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
            append text [format " %11.1f %11.1f" [dict get $row ben_trail_ps] [dict get $row ben_b_trail_ps]]
            lappend lines $text
            foreach body {ben ben_b} {
                dict set trails $view "$corner $edge $body" [dict get $row ${body}_trail_ps]
            }
            dict set edge_skews $edge [dict get $row skew_ps]
            dict lappend skews $view [dict get $row skew_ps]

            # an edge taken from the wrong sel transition lands about 5 ns off
            foreach phase $phases {
                set delay [dict get $row ${phase}_ps]
                if {$delay <= 0 || $delay > $longest} {
                    lappend failures [format "%s %s %s sel: %s delay %.1f ps lies outside 0 to %g ps" \
                        $view $corner $edge $phase $delay $longest]
                }
            }
        }
        foreach broken [ossamux::skew::verdict $edge_skews $limit] {
            lappend failures "$view $corner: $broken"
        }
        if {[catch {ossamux::skew::trail_verdict $figures} broken]} {
            lappend failures "$view $corner: $broken"
        } else {
            foreach line $broken {
                lappend failures "$view $corner: $line"
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Gates of the extracted channel
# ----------------------------------------------------------------------------

set groups {main_n dummy_n main_p dummy_p body_ben body_ben_b}
lappend lines ""
lappend lines "mux_channel extracted"
lappend lines "channel [file normalize $channel]"
lappend lines "gate delays from sel, least / mean / greatest in ps; skews of the group means"
lappend lines "trail   body_ben - main_n and body_ben_b - main_p, earliest body gate less latest main gate, must be above 0"
set header [format "%-8s %-8s" corner sel]
foreach group $groups {
    append header [format " %-20s" $group]
}
append header [format " %9s %9s %9s %11s %11s" n_p_ps n_dum_ps p_dum_ps ben_trail ben_b_trail]
lappend lines $header
dict for {corner figures} $channel_results {
    dict for {edge row} $figures {
        set text [format "%-8s %-8s" $corner $edge]
        foreach group $groups {
            lassign [dict get $row $group] least greatest mean
            append text [format " %-20s" [format "%.1f/%.1f/%.1f" $least $mean $greatest]]

            # an edge taken from the wrong sel transition lands about 5 ns off
            if {$least <= 0 || $greatest > $longest} {
                lappend failures [format "%s %s sel channel: %s delays %.1f to %.1f ps leave 0 to %g ps" \
                    $corner $edge $group $least $greatest $longest]
            }
        }
        append text [format " %9.1f %9.1f %9.1f %11.1f %11.1f" [dict get $row nfet_pfet_ps] \
            [dict get $row nfet_dummy_ps] [dict get $row pfet_dummy_ps] \
            [dict get $row ben_trail_ps] [dict get $row ben_b_trail_ps]]
        lappend lines $text
        foreach body {ben ben_b} {
            dict set trails channel "$corner $edge $body" [dict get $row ${body}_trail_ps]
        }
        foreach figure {nfet_pfet_ps nfet_dummy_ps pfet_dummy_ps} {
            set value [dict get $row $figure]
            dict lappend skews channel $value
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
    if {[catch {ossamux::skew::trail_verdict $figures} broken]} {
        lappend failures "$corner channel gates: $broken"
    } else {
        foreach line $broken {
            lappend failures "$corner channel gates: $line"
        }
    }
}

# ----------------------------------------------------------------------------
# Summary and checks
# ----------------------------------------------------------------------------

lappend lines ""
foreach view {schematic extracted channel} {
    if {[dict exists $skews $view]} {
        lappend lines [format "%-10s worst skew %.1f ps, limit %g ps" \
            $view [ossamux::skew::worst [dict get $skews $view]] $limit]
    }
    if {[dict exists $trails $view]} {
        lassign [ossamux::skew::least_trail [dict get $trails $view]] label least
        lappend lines [format "%-10s least body trail %.1f ps (%s), must be above 0" \
            $view $least $label]
    }
}

# Difference of a figure found in the waveform from its meas figure
proc compare {label measured found} {
    global lines failures tolerance
    set difference [expr {$found - $measured}]
    lappend lines [format "  %-34s meas %8.1f  waveform %8.1f  difference %6.2f" \
        $label $measured $found $difference]
    if {abs($difference) > $tolerance} {
        lappend failures [format "%s: waveform %.1f ps against meas %.1f ps" $label $found $measured]
    }
}

dict for {view rows} $checked {
    lappend lines ""
    lappend lines "check of the $view driver at $check, crossings from the waveform in Tcl (own run), tolerance $tolerance ps"
    dict for {edge row} $rows {
        dict for {figure found} $row {
            if {![dict exists $results $view $check $edge $figure]} {
                lappend failures "$view $check $edge $figure: no meas figure to check"
                continue
            }
            compare "$view $edge $figure" [dict get $results $view $check $edge $figure] $found
        }
    }
}

if {[dict size $channel_checked] > 0 && [dict exists $channel_results $check]} {
    lappend lines ""
    lappend lines "check of the channel at $check, every gate from the waveform in Tcl (own run), tolerance $tolerance ps"
    dict for {edge row} $channel_checked {
        dict for {figure found} $row {
            if {![dict exists $channel_results $check $edge $figure]} {
                lappend failures "channel $check $edge $figure: no meas figure to check"
                continue
            }
            set measured [dict get $channel_results $check $edge $figure]
            if {$figure in $groups} {
                foreach part {least greatest mean} value $found reference $measured {
                    compare "channel $edge $figure $part" $reference $value
                }
            } else {
                compare "channel $edge $figure" $measured $found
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
