# ----------------------------------------------------------------------------
# netlist.tcl    Schematic netlists typed out from the sizes file
# ----------------------------------------------------------------------------

package require ossamux::sizes

namespace eval ::ossamux::netlist {
    namespace export cells write
    variable nfet sky130_fd_pr__nfet_01v8
    variable pfet sky130_fd_pr__pfet_01v8

    # source-drain strips as layout draws them, um
    variable inner_strip 0.28
    variable end_strip   0.285
}

proc ::ossamux::netlist::cells {} {
    return {tg_switch gate_driver mux_channel}
}

# ----------------------------------------------------------------------------
# Device lines
# ----------------------------------------------------------------------------

# One kit device with its fingers as m, each finger a separate drawn gate
proc ::ossamux::netlist::Device {name type d g s b width length count {junctions {}}} {
    variable nfet
    variable pfet
    set model [expr {$type eq "n" ? $nfet : $pfet}]
    set line [format "%-10s %-5s %-5s %-5s %-4s %s w=%s l=%s" \
        $name $d $g $s $b $model $width $length]
    if {[llength $junctions] > 0} {
        foreach key {ad as pd ps} {
            append line " $key=[format %.4g [dict get $junctions $key]]"
        }
    }
    # The kit scales its mismatch by mult, not by m, so both are given.
    if {$count > 1} {
        append line " m=$count mult=$count"
    }
    return $line
}

# ----------------------------------------------------------------------------
# Diffusion of the switch rows
# ----------------------------------------------------------------------------

# Fingers of one row and the net of each source-drain strip, as the layout
# draws them: edge fingers outside, the pfet row with its dummies first,
# and the first strip on out.
proc ::ossamux::netlist::Row {sizes type} {
    set edge  [lrepeat [dict get $sizes edge_fingers] edge]
    set main  [lrepeat [dict get $sizes ${type}fet_fingers] main]
    set dummy [lrepeat [dict get $sizes ${type}fet_dummy_fingers] dummy]
    if {$type eq "n"} {
        set fingers [concat $edge $main $dummy $edge]
    } else {
        set fingers [concat $edge $dummy $main $edge]
    }
    set nets [list out]
    set side out
    foreach finger $fingers {
        if {$finger eq "main"} {
            set side [expr {$side eq "out" ? "in" : "out"}]
        }
        lappend nets [expr {$finger eq "main" ? $side : "out"}]
    }
    return [list $fingers $nets]
}

# Area and perimeter of each finger's source and drain, per finger of each
# group (main, dummy, edge). An inner strip of 0.28 um is split between the
# two fingers that share it, and an end strip of 0.285 um belongs to its
# finger. Perimeters hold the gate edge, as the kit's models expect.
proc ::ossamux::netlist::diffusion {sizes type} {
    variable inner_strip
    variable end_strip
    lassign [Row $sizes $type] fingers nets
    set inner $inner_strip
    set end $end_strip
    set count [llength $fingers]
    set groups [dict create]
    foreach group {main dummy edge} width [list \
            [ossamux::sizes::finger $sizes ${type}fet_w ${type}fet_fingers] \
            [ossamux::sizes::finger $sizes ${type}fet_dummy_w ${type}fet_dummy_fingers] \
            [ossamux::sizes::finger $sizes ${type}fet_w ${type}fet_fingers]] {
        dict set groups $group [dict create count 0 width $width in_area 0.0 in_perimeter 0.0 \
            out_area 0.0 out_perimeter 0.0 left_area 0.0 left_perimeter 0.0 \
            right_area 0.0 right_perimeter 0.0]
    }
    for {set k 0} {$k < $count} {incr k} {
        set group [lindex $fingers $k]
        set w [dict get $groups $group width]
        set row [dict get $groups $group]
        dict incr row count
        foreach side {left right} strip [list $k [expr {$k + 1}]] {
            if {$strip == 0 || $strip == $count} {
                set area [expr {$end * $w}]
                set perimeter [expr {2.0 * $w + 2.0 * $end}]
            } else {
                set area [expr {$inner * $w / 2.0}]
                set perimeter [expr {$w + $inner}]
            }
            set net [lindex $nets $strip]
            foreach key [list ${side}_area ${net}_area] value [list $area $area] {
                dict set row $key [expr {[dict get $row $key] + $value}]
            }
            foreach key [list ${side}_perimeter ${net}_perimeter] value [list $perimeter $perimeter] {
                dict set row $key [expr {[dict get $row $key] + $value}]
            }
        }
        dict set groups $group $row
    }

    # per finger: main devices have in as drain and out as source, and the
    # dummies and edge fingers have both on out
    set result [dict create]
    dict for {group row} $groups {
        set n [dict get $row count]
        if {$n == 0} {
            dict set result $group [dict create count 0 width [dict get $row width] \
                ad 0 as 0 pd 0 ps 0 area 0 perimeter 0 sides 0]
            continue
        }
        if {$group eq "main"} {
            set drain in
            set source out
            set sides 1
        } else {
            set drain left
            set source right
            set sides 2
        }
        dict set result $group [dict create \
            count     $n \
            width     [dict get $row width] \
            ad        [expr {[dict get $row ${drain}_area] / $n}] \
            as        [expr {[dict get $row ${source}_area] / $n}] \
            pd        [expr {[dict get $row ${drain}_perimeter] / $n}] \
            ps        [expr {[dict get $row ${source}_perimeter] / $n}] \
            area      [expr {[dict get $row out_area] / $n}] \
            perimeter [expr {[dict get $row out_perimeter] / $n}] \
            sides     $sides]
    }
    return $result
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

# Source and drain of a finger with inner strips on both sides
proc ::ossamux::netlist::inner_finger {width} {
    variable inner_strip
    set area [expr {$inner_strip * $width / 2.0}]
    set perimeter [expr {$width + $inner_strip}]
    return [dict create ad $area as $area pd $perimeter ps $perimeter]
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

proc ::ossamux::netlist::tg_switch {sizes {name tg_switch}} {
    set l [dict get $sizes switch_l]
    set n [diffusion $sizes n]
    set p [diffusion $sizes p]
    set lines [list ".subckt $name in out en en_b vdd vss"]

    lappend lines "* main devices"
    lappend lines [Device xn_main n in en out vss \
        [ossamux::sizes::finger $sizes nfet_w nfet_fingers] $l \
        [dict get $sizes nfet_fingers] [dict get $n main]]
    lappend lines [Device xp_main p in en_b out vdd \
        [ossamux::sizes::finger $sizes pfet_w pfet_fingers] $l \
        [dict get $sizes pfet_fingers] [dict get $p main]]

    lappend lines "* charge-cancelling dummies, each on the opposite phase"
    if {[dict get $sizes nfet_dummy_fingers] > 0} {
        lappend lines [Device xn_dummy n out en_b out vss \
            [ossamux::sizes::finger $sizes nfet_dummy_w nfet_dummy_fingers] $l \
            [dict get $sizes nfet_dummy_fingers] [dict get $n dummy]]
    }
    if {[dict get $sizes pfet_dummy_fingers] > 0} {
        lappend lines [Device xp_dummy p out en out vdd \
            [ossamux::sizes::finger $sizes pfet_dummy_w pfet_dummy_fingers] $l \
            [dict get $sizes pfet_dummy_fingers] [dict get $p dummy]]
    }

    if {[dict get $sizes edge_fingers] > 0} {
        lappend lines "* edge fingers, held off"
        lappend lines [Device xn_edge n out vss out vss \
            [ossamux::sizes::finger $sizes nfet_w nfet_fingers] $l \
            [dict get $n edge count] [dict get $n edge]]
        lappend lines [Device xp_edge p out vdd out vdd \
            [ossamux::sizes::finger $sizes pfet_w pfet_fingers] $l \
            [dict get $p edge count] [dict get $p edge]]
    }
    lappend lines ".ends $name"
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
