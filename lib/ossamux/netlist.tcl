# ----------------------------------------------------------------------------
# netlist.tcl    Schematic netlists typed out from the sizes file
# ----------------------------------------------------------------------------

package require ossamux::sizes

namespace eval ::ossamux::netlist {
    namespace export cells write
    variable nfet sky130_fd_pr__nfet_01v8
    variable pfet sky130_fd_pr__pfet_01v8
}

proc ::ossamux::netlist::cells {} {
    return {tg_switch gate_driver mux_channel}
}

# ----------------------------------------------------------------------------
# Device lines
# ----------------------------------------------------------------------------

# One kit device with its fingers as m, each finger a separate drawn gate
proc ::ossamux::netlist::Device {name type d g s b width length count} {
    variable nfet
    variable pfet
    set model [expr {$type eq "n" ? $nfet : $pfet}]
    set line [format "%-10s %-5s %-5s %-5s %-4s %s w=%s l=%s" \
        $name $d $g $s $b $model $width $length]
    if {$count > 1} {
        append line " m=$count"
    }
    return $line
}

proc ::ossamux::netlist::Inverter {sizes stage in out} {
    set l [dict get $sizes driver_l]
    set n [dict get $sizes ${stage}_fingers]
    set wn [ossamux::sizes::finger $sizes ${stage}_wn ${stage}_fingers]
    set wp [ossamux::sizes::finger $sizes ${stage}_wp ${stage}_fingers]
    return [list \
        [Device xn_$out n $out $in vss vss $wn $l $n] \
        [Device xp_$out p $out $in vdd vdd $wp $l $n]]
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

proc ::ossamux::netlist::tg_switch {sizes} {
    set l [dict get $sizes switch_l]
    set edges [expr {2 * [dict get $sizes edge_fingers]}]
    set lines [list ".subckt tg_switch in out en en_b vdd vss"]

    lappend lines "* main devices"
    lappend lines [Device xn_main n in en out vss \
        [ossamux::sizes::finger $sizes nfet_w nfet_fingers] $l \
        [dict get $sizes nfet_fingers]]
    lappend lines [Device xp_main p in en_b out vdd \
        [ossamux::sizes::finger $sizes pfet_w pfet_fingers] $l \
        [dict get $sizes pfet_fingers]]

    lappend lines "* charge-cancelling dummies, each on the opposite phase"
    if {[dict get $sizes nfet_dummy_fingers] > 0} {
        lappend lines [Device xn_dummy n out en_b out vss \
            [ossamux::sizes::finger $sizes nfet_dummy_w nfet_dummy_fingers] $l \
            [dict get $sizes nfet_dummy_fingers]]
    }
    if {[dict get $sizes pfet_dummy_fingers] > 0} {
        lappend lines [Device xp_dummy p out en out vdd \
            [ossamux::sizes::finger $sizes pfet_dummy_w pfet_dummy_fingers] $l \
            [dict get $sizes pfet_dummy_fingers]]
    }

    if {$edges > 0} {
        lappend lines "* edge fingers, held off"
        lappend lines [Device xn_edge n out vss out vss \
            [ossamux::sizes::finger $sizes nfet_w nfet_fingers] $l $edges]
        lappend lines [Device xp_edge p out vdd out vdd \
            [ossamux::sizes::finger $sizes pfet_w pfet_fingers] $l $edges]
    }
    lappend lines ".ends tg_switch"
    return [join $lines \n]
}

proc ::ossamux::netlist::gate_driver {sizes} {
    set l [dict get $sizes driver_l]
    set lines [list ".subckt gate_driver sel en en_b vdd vss"]

    lappend lines "* en_b path: three inverters"
    lappend lines {*}[Inverter $sizes first sel inv1]
    lappend lines {*}[Inverter $sizes mid inv1 inv2]
    lappend lines {*}[Inverter $sizes out inv2 en_b]

    # The pass gate stands in for the first inverter, so that both phases
    # leave through the same two stages and their edges line up.
    lappend lines "* en path: pass gate and two inverters"
    set n [dict get $sizes pass_fingers]
    lappend lines [Device xn_pass n sel vdd pass vss \
        [ossamux::sizes::finger $sizes pass_wn pass_fingers] $l $n]
    lappend lines [Device xp_pass p sel vss pass vdd \
        [ossamux::sizes::finger $sizes pass_wp pass_fingers] $l $n]
    lappend lines {*}[Inverter $sizes mid pass buf2]
    lappend lines {*}[Inverter $sizes out buf2 en]
    lappend lines ".ends gate_driver"
    return [join $lines \n]
}

proc ::ossamux::netlist::mux_channel {sizes} {
    set lines [list [tg_switch $sizes] ""]
    lappend lines ".subckt mux_channel in out sel vdd vss"
    lappend lines "xdriver sel en en_b vdd vss gate_driver"
    lappend lines "xswitch in out en en_b vdd vss tg_switch"
    lappend lines ".ends mux_channel"
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc ::ossamux::netlist::write {sizes_path folder} {
    set sizes [ossamux::sizes::load $sizes_path]
    file mkdir $folder
    set written {}
    foreach cell [cells] {
        set path [file join $folder $cell.spice]
        set handle [open $path w]
        puts $handle "* [string repeat - 76]"
        puts $handle "* $cell.spice    Schematic of $cell"
        puts $handle "* [string repeat - 76]"
        puts $handle "* Generated by bin/ossamux netlist from cells/sizes.txt. Edit the sizes"
        puts $handle "* file or lib/ossamux/netlist.tcl, never this file."
        puts $handle ""
        puts $handle [$cell $sizes]
        close $handle
        lappend written $path
    }
    return $written
}

package provide ossamux::netlist 0.1
