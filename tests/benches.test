# ----------------------------------------------------------------------------
# benches.test    Every bench of the specification on stand-ins
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::bench

set scratch [file join $root build test benches]
file delete -force $scratch
file mkdir $scratch

set cases [file join $root tests cases]

# Figures of a bench at tt on one stand-in, each printed exactly once
proc figures {bench standin names} {
    global cases scratch
    set folder [file join $scratch [file rootname [file tail $bench]]_[file rootname $standin]]
    set result [ossamux::bench::run $bench -corners tt -netlists [list [file join $cases $standin]] \
        -figures $names -folder $folder -workers 3]
    set values {}
    foreach name $names {
        set printed [dict get $result tt $name]
        if {[llength $printed] != 1} {
            return -code error "$name printed [llength $printed] times"
        }
        lappend values [lindex $printed 0]
    }
    return $values
}

proc bench {name} {
    global root
    return [file join $root benches $name.sp]
}

# 1 when value lies within a relative tolerance of expected
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ----------------------------------------------------------------------------
# Ron
# ----------------------------------------------------------------------------

# Each stand-in channel has Ron = rbase + rpeak exp(-((level - center) / 0.2)^2),
# 500 + 100 at 1.1 V unless the case says otherwise.
set ron_names {ron_max_ohm ron_max_channel ron_max_level_v ron_mid_ohm ron_mid_channel}

test benches-ron-weak-2 {channel 2 weakest: the bench names it and reads its Ron and level} -body {
    lassign [figures [bench ron] bench_ron_weak2.spice $ron_names] ohms channel level mid mid_channel
    list [near $ohms 1200 1e-4] [expr {int($channel)}] [near $level 1.1 1e-6] \
        [near $mid [expr {800 + 400 * exp(-1)}] 1e-4] [expr {int($mid_channel)}]
} -result {1 2 1 1 2}

test benches-ron-weak-5 {channel 5 weakest, at a low level} -body {
    lassign [figures [bench ron] bench_ron_weak5.spice $ron_names] ohms channel level mid mid_channel
    list [near $ohms 1200 1e-4] [expr {int($channel)}] [near $level 0.45 1e-6] \
        [near $mid [expr {800 + 400 * exp(-0.45 * 0.45 / 0.04)}] 1e-4] [expr {int($mid_channel)}]
} -result {1 5 1 1 5}

test benches-ron-close {of two channels 3 % apart, the later and greater wins} -body {
    lassign [figures [bench ron] bench_ron_close.spice $ron_names] ohms channel level
    list [near $ohms 1030 1e-4] [expr {int($channel)}] [near $level 0.7 1e-6]
} -result {1 6 1}

# ----------------------------------------------------------------------------
# Bandwidth
# ----------------------------------------------------------------------------

set bandwidth_names {f3db_mhz f3db_channel f3db_level_v}

# -3 dB frequency in MHz of the channel resistor and extra Ohms on the MIM,
# with a load resistor on out where one is given
proc rc_mhz {extra {load 0}} {
    global resistance capacitance
    set source [expr {$resistance + $extra}]
    if {$load > 0} {
        set source [expr {$source * $load / ($source + $load)}]
    }
    expr {1e-6 / (2 * acos(-1) * $source * $capacitance)}
}

test benches-bandwidth-probe {the kit resistor of a channel and the MIM are read back at tt} -body {
    lassign [figures [file join $cases bench_rc_probe.sp] bench_bandwidth_rc.spice {r_ohm c_farad}] \
        ::resistance ::capacitance
    list [expr {$::resistance > 100 && $::resistance < 1e5}] \
        [expr {$::capacitance > 0.5e-12 && $::capacitance < 2e-12}]
} -result {1 1}

test benches-bandwidth-rc {eight equal RC channels give 1 / (2 pi R C) within 3 %} -body {
    lassign [figures [bench bandwidth] bench_bandwidth_rc.spice $bandwidth_names] mhz
    near $mhz [rc_mhz 0] 0.03
} -result 1

test benches-bandwidth-divider {the -3 dB point is taken against a gain of 0.75 at 1 kHz} -body {
    lassign [figures [bench bandwidth] bench_bandwidth_divider.spice $bandwidth_names] mhz
    near $mhz [rc_mhz 0 10e3] 0.03
} -result 1

test benches-bandwidth-slow-3 {channel 3 slowest at 1.11 V, a level of the 10 mV steps only} -body {
    lassign [figures [bench bandwidth] bench_bandwidth_slow3.spice $bandwidth_names] mhz channel level
    list [near $mhz [rc_mhz 400] 0.03] [expr {int($channel)}] [near $level 1.11 1e-6]
} -result {1 3 1}

test benches-bandwidth-slow-6 {channel 6 slowest at 0.6 V} -body {
    lassign [figures [bench bandwidth] bench_bandwidth_slow6.spice $bandwidth_names] mhz channel level
    list [near $mhz [rc_mhz 400] 0.03] [expr {int($channel)}] [near $level 0.6 1e-6]
} -result {1 6 1}

test benches-bandwidth-close {of two channels 3 % apart, the later and slower wins} -body {
    lassign [figures [bench bandwidth] bench_bandwidth_close.spice $bandwidth_names] mhz channel level
    list [near $mhz [rc_mhz 390] 0.03] [expr {int($channel)}] [near $level 1.3 1e-6]
} -result {1 5 1}

test benches-bandwidth-no-crossing {a sweep that never falls 3 dB by 10 GHz fails the run} -body {
    figures [bench bandwidth] bench_bandwidth_fast.spice $bandwidth_names
} -returnCodes error -match glob -result {*measure*crossing*}

# ----------------------------------------------------------------------------
# Pedestal
# ----------------------------------------------------------------------------

# Each stand-in channel couples about 1.2 mV on out for each fF of cgate
# (down) or cdummy (up) once its switch has opened.
set pedestal_names {pedestal_mv pedestal_channel pedestal_signed_mv}

test benches-pedestal-negative {channel 1 steps up 0.6 mV, channel 6 down 1.2 mV: channel 6 wins} -body {
    lassign [figures [bench pedestal] bench_pedestal_negative.spice $pedestal_names] mv channel signed
    list [near $mv 1.2 0.15] [expr {int($channel)}] [expr {$signed == -$mv}]
} -result {1 6 1}

test benches-pedestal-positive {channel 2 steps up 1.2 mV, channel 5 down 0.6 mV: channel 2 wins} -body {
    lassign [figures [bench pedestal] bench_pedestal_positive.spice $pedestal_names] mv channel signed
    list [near $mv 1.2 0.15] [expr {int($channel)}] [expr {$signed == $mv}]
} -result {1 2 1}

# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

set leakage_names {leakage_na leakage_channel leakage_level_v leakage_signed_na}

test benches-leakage-low {channel 2 draws 1.8 nA at 0 V, channel 5 0.9 nA at 1.8 V: channel 2 wins} -body {
    lassign [figures [bench leakage] bench_leakage_low.spice $leakage_names] na channel level signed
    list [near $na 1.8 3e-3] [expr {int($channel)}] [near $level 0 1e-9] [near $signed -1.8 3e-3]
} -result {1 2 1 1}

test benches-leakage-high {channel 5 draws 1.8 nA at 1.8 V, channel 2 0.9 nA at 0 V: channel 5 wins} -body {
    lassign [figures [bench leakage] bench_leakage_high.spice $leakage_names] na channel level signed
    list [near $na 1.8 3e-3] [expr {int($channel)}] [near $level 1.8 1e-9] [near $signed 1.8 3e-3]
} -result {1 5 1 1}

test benches-leakage-diode {a kit diode on each pin reads its pA into the pin at 1.8 V, not the uA of rounding} -body {
    lassign [figures [bench leakage] bench_leakage_diode.spice $leakage_names] na channel level signed
    list [expr {$na > 1e-4 && $na < 1e-2}] [near $level 1.8 1e-9] [expr {$signed > 0}]
} -result {1 1 1}

test benches-leakage-paths {the paths of pin 0 add up to the pin current, the core to its two resistors} -body {
    set names {pin_low_na up_low_na down_low_na core_low_na sum_low_na
        pin_high_na up_high_na down_high_na core_high_na sum_high_na}
    lassign [figures [bench leakage_paths] bench_leakage_paths.spice $names] \
        pin_low up_low down_low core_low sum_low pin_high up_high down_high core_high sum_high
    list [near $sum_low $pin_low 1e-6] [near $sum_high $pin_high 1e-6] \
        [near $core_low -0.9 3e-3] [near $core_high 1.8 3e-3] \
        [expr {$up_low < 0 && abs($up_low) < 0.01}] [expr {$down_high > 0 && $down_high < 0.01}]
} -result {1 1 1 1 1 1}

test benches-leakage-paths-missing {a pad cell without its diode to vdd fails the run} -body {
    set text [string map {"xd_up    pad  vdd  sky130_fd_pr__diode_pd2nw_05v5 area=38.64 perim=130\n" ""} \
        [read [set handle [open [file join $cases bench_leakage_paths.spice] r]]]]
    close $handle
    set path [file join $scratch no_diode.spice]
    set handle [open $path w]
    puts $handle $text
    close $handle
    ossamux::bench::run [bench leakage_paths] -corners tt -netlists [list $path] \
        -figures pin_low_na -folder [file join $scratch no_diode] -workers 1
} -returnCodes error -match glob -result {*no such device or model name d.xdut.xpad0.xd_up.*}

# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------

# Each stand-in change draws C vdd^2 for the new channel's gate: 0.1 pF
# unless the case says otherwise, 0.5 pF at the heaviest channel.
set energy_names {energy_pj energy_from energy_to}

test benches-energy-three {0.5 pF at channel 3 and 0.4 pF at 6: the change from 2 to 3 wins with C vdd^2} -body {
    lassign [figures [bench energy] bench_energy_three.spice $energy_names] pj from to
    list [near $pj [expr {0.5 * 1.8 * 1.8}] 0.01] [expr {int($from)}] [expr {int($to)}]
} -result {1 2 3}

test benches-energy-zero {0.5 pF at channel 0 and 0.4 pF at 6: the change from 7 to 0 wins} -body {
    lassign [figures [bench energy] bench_energy_zero.spice $energy_names] pj from to
    list [near $pj [expr {0.5 * 1.8 * 1.8}] 0.01] [expr {int($from)}] [expr {int($to)}]
} -result {1 7 0}

# ----------------------------------------------------------------------------
# Inputs that cannot be used
# ----------------------------------------------------------------------------

test benches-missing-netlist {a netlist that is not there fails} -body {
    ossamux::bench::run [bench ron] -corners tt -netlists [list [file join $scratch absent.spice]] \
        -figures ron_max_ohm -folder [file join $scratch absent] -workers 3
} -returnCodes error -match glob -result {netlist */absent.spice cannot be read}

test benches-garbled-cut {a bench cut off inside its control block fails} -body {
    figures [file join $cases bench_garbled_cut.sp] bench_ron_weak2.spice ron_max_ohm
} -returnCodes error -match glob -result {*.control without .endc}

test benches-garbled-command {a bench with a misspelt command fails} -body {
    figures [file join $cases bench_garbled_command.sp] bench_ron_weak2.spice $ron_names
} -returnCodes error -match glob -result {*destory*}

cleanupTests
