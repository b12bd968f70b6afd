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

    # driver nodes of the body phases by release offset in stages
    # offset  ben   ben_b  comment
    variable body_taps {
        1   {en_b  en    "one inverter after the opposite gate phase"}
        0   {buf2  inv2  "one inverter beside each gate phase's output stage"}
        -1  {inv1  pass  "one inverter on the first stage, a stage ahead of the gate phases"}
    }
}

# Cells written to cells/. The plain_ cells are the plain transmission gate,
# with both bodies on the rails, kept as schematics for comparison runs.
proc ::ossamux::netlist::cells {} {
    return {iso_nfet tg_switch gate_driver mux_channel mux8 pad_cell ossamux
            plain_switch plain_driver plain_channel}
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

# Fingers of one plain row and the net of each source-drain strip, as the
# layout draws them: edge fingers outside, the pfet row with its dummies
# first, and the first strip on out.
proc ::ossamux::netlist::Row {sizes type} {
    set edge  [lrepeat [dict get $sizes edge_fingers] edge]
    set main  [lrepeat [dict get $sizes ${type}fet_fingers] main]
    set dummy [lrepeat [dict get $sizes ${type}fet_dummy_fingers] dummy]
    if {$type eq "n"} {
        set fingers [concat $edge $main $dummy $edge]
    } else {
        set fingers [concat $edge $dummy $main $edge]
    }
    return [list $fingers [Nets $fingers]]
}

# Strip nets of a row that starts on out, main fingers alternating in and
# out. An edge finger's outer strip takes the net of its inner strip, so
# that after an odd count of main fingers the edge finger sits on in at
# both sides rather than between in and out.
proc ::ossamux::netlist::Nets {fingers} {
    set nets [list out]
    set side out
    foreach finger $fingers {
        switch -- $finger {
            main {
                set side [expr {$side eq "out" ? "in" : "out"}]
                lappend nets $side
            }
            edge {
                lappend nets [lindex $nets end]
            }
            default {
                lappend nets out
            }
        }
    }
    return $nets
}

# Area and perimeter of each finger's source and drain, per finger of each
# group. An inner strip is split between the two fingers that share it,
# and an end strip belongs to its finger. Perimeters hold the gate edge,
# as the kit's models expect. Strips on in are drawn 1 / in_ratio wider.
proc ::ossamux::netlist::Strips {widths fingers nets {in_ratio 1.0}} {
    variable inner_strip
    variable end_strip
    set count [llength $fingers]
    set groups [dict create]
    dict for {group width} $widths {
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
            set net [lindex $nets $strip]
            set scale [expr {$net eq "in" ? 1.0 / $in_ratio : 1.0}]
            if {$strip == 0 || $strip == $count} {
                set wide [expr {$end_strip * $scale}]
                set area [expr {$wide * $w}]
                set perimeter [expr {2.0 * $w + 2.0 * $wide}]
            } else {
                set wide [expr {$inner_strip * $scale}]
                set area [expr {$wide * $w / 2.0}]
                set perimeter [expr {$w + $wide}]
            }
            foreach key [list ${side}_area ${net}_area] {
                dict set row $key [expr {[dict get $row $key] + $area}]
            }
            foreach key [list ${side}_perimeter ${net}_perimeter] {
                dict set row $key [expr {[dict get $row $key] + $perimeter}]
            }
        }
        dict set groups $group $row
    }

    # per finger: main devices have in as drain and out as source, and the
    # others are read left to right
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

# Diffusion of the plain gate's rows, per finger of each group
proc ::ossamux::netlist::diffusion {sizes type} {
    lassign [Row $sizes $type] fingers nets
    set main [ossamux::sizes::finger $sizes ${type}fet_w ${type}fet_fingers]
    set widths [dict create \
        main  $main \
        dummy [ossamux::sizes::finger $sizes ${type}fet_dummy_w ${type}fet_dummy_fingers] \
        edge  $main]
    return [Strips $widths $fingers $nets]
}

# Diffusion of the bulk-switched rows. The main devices sit in a row of
# their own between edge fingers, in their switched well, and the dummies
# in a second row in a well on the rail. The pfet's input-side strips are
# drawn wider, so that its out-side junction is pfet_out_ratio of them.
proc ::ossamux::netlist::bulk_diffusion {sizes type} {
    set edge  [lrepeat [dict get $sizes edge_fingers] edge]
    set fingers [concat $edge [lrepeat [dict get $sizes bulk_${type}fet_fingers] main] $edge]
    set nets [Nets $fingers]
    set main [ossamux::sizes::finger $sizes bulk_${type}fet_w bulk_${type}fet_fingers]
    set ratio [expr {$type eq "p" ? [dict get $sizes pfet_out_ratio] : 1.0}]

    # edge fingers on in form a group of their own
    set index 0
    foreach finger $fingers {
        if {$finger eq "edge" && [lindex $nets $index] eq "in"} {
            lset fingers $index edge_in
        }
        incr index
    }
    set result [Strips [dict create main $main edge $main edge_in $main] $fingers $nets $ratio]

    set count [dict get $sizes bulk_${type}fet_dummy_fingers]
    set fingers [lrepeat $count dummy]
    set dummy [Strips \
        [dict create dummy [ossamux::sizes::finger $sizes bulk_${type}fet_dummy_w bulk_${type}fet_dummy_fingers]] \
        $fingers [Nets $fingers]]
    return [dict merge $result $dummy]
}

# Source and drain of a single finger between two end strips
proc ::ossamux::netlist::single_finger {width} {
    variable end_strip
    set area [expr {$end_strip * $width}]
    set perimeter [expr {2.0 * $width + 2.0 * $end_strip}]
    return [dict create ad $area as $area pd $perimeter ps $perimeter]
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

# Dummy lines of the size rows that start with prefix, with source and
# drain on out and each gate on the opposite phase, bodies on the rails
proc ::ossamux::netlist::Dummies {sizes prefix n p} {
    set l [dict get $sizes switch_l]
    set lines {}
    foreach type {n p} gate {en_b en} rail {vss vdd} diffusion [list $n $p] {
        set count [dict get $sizes ${prefix}${type}fet_dummy_fingers]
        if {$count > 0} {
            lappend lines [Device x${type}_dummy $type out $gate out $rail \
                [ossamux::sizes::finger $sizes ${prefix}${type}fet_dummy_w ${prefix}${type}fet_dummy_fingers] \
                $l $count [dict get $diffusion dummy]]
        }
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Bulk-switched cells
# ----------------------------------------------------------------------------

# The main nfet sits in an isolated p-well (nbody) and the main pfet in its
# own n-well (pbody). When selected, the body switches tie both wells to in,
# and when off, to vss and vdd. The dummies sit in wells on the rails.
proc ::ossamux::netlist::tg_switch {sizes {name tg_switch}} {
    set l [dict get $sizes switch_l]
    set n [bulk_diffusion $sizes n]
    set p [bulk_diffusion $sizes p]
    set lines [list ".subckt $name in out en en_b ben ben_b vdd vss"]

    lappend lines "* main devices in the switched wells"
    set wn [ossamux::sizes::finger $sizes bulk_nfet_w bulk_nfet_fingers]
    set wp [ossamux::sizes::finger $sizes bulk_pfet_w bulk_pfet_fingers]
    lappend lines [Device xn_main n in en out nbody $wn $l \
        [dict get $sizes bulk_nfet_fingers] [dict get $n main]]
    lappend lines [Device xp_main p in en_b out pbody $wp $l \
        [dict get $sizes bulk_pfet_fingers] [dict get $p main]]

    if {[dict get $sizes edge_fingers] > 0} {
        lappend lines "* edge fingers, held off"
        foreach type {n p} gate {vss vdd} body {nbody pbody} row [list $n $p] \
                w [list $wn $wp] {
            foreach group {edge edge_in} net {out in} {
                if {[dict get $row $group count] > 0} {
                    lappend lines [Device x${type}_$group $type $net $gate $net $body $w $l \
                        [dict get $row $group count] [dict get $row $group]]
                }
            }
        }
    }

    # The rail ties sit in wells on their rails. In the switched well their
    # rail diffusion would be forward biased whenever the body follows in.
    lappend lines "* body switches"
    set bl [dict get $sizes body_l]
    set bn [dict get $sizes body_nfet_w]
    set bp [dict get $sizes body_pfet_w]
    lappend lines [Device xn_tie  n nbody ben   in  nbody $bn $bl 1 [single_finger $bn]]
    lappend lines [Device xn_rail n nbody ben_b vss vss   $bn $bl 1 [single_finger $bn]]
    lappend lines [Device xp_tie  p pbody ben_b in  pbody $bp $bl 1 [single_finger $bp]]
    lappend lines [Device xp_rail p pbody ben   vdd vdd   $bp $bl 1 [single_finger $bp]]

    lappend lines "* charge-cancelling dummies on the opposite phase, in wells on the rails"
    lappend lines {*}[Dummies $sizes bulk_ $n $p]
    lappend lines ".ends $name"
    return [join $lines \n]
}

# One main nfet finger of the switch in its isolated p-well, whose body is
# a port of its own. The deep n-well on vdd and the substrate ring on vss
# hold no device.
proc ::ossamux::netlist::iso_nfet {sizes} {
    set w [ossamux::sizes::finger $sizes bulk_nfet_w bulk_nfet_fingers]
    set lines [list ".subckt iso_nfet d g s b vdd vss"]
    lappend lines [Device xn n d g s b $w [dict get $sizes switch_l] 1 [single_finger $w]]
    lappend lines ".ends iso_nfet"
    return [join $lines \n]
}

# Both gate phases leave through the same two output stages. Each body
# phase is one inverter whose edge lies body_release_offset stages after
# its gate phase's edge, at both edges: driven by the opposite gate phase
# for 1, by the gate phase's own input node for 0, and by the first stage
# of the other path for -1.
proc ::ossamux::netlist::gate_driver {sizes {name gate_driver}} {
    variable body_taps
    set offset [dict get $sizes body_release_offset]
    lassign [dict get $body_taps $offset] ben_from ben_b_from label
    set lines [list ".subckt $name sel en en_b ben ben_b vdd vss"]
    lappend lines {*}[Phases $sizes]
    lappend lines "* body phases: $label"
    lappend lines {*}[Inverter $sizes body $ben_from ben]
    lappend lines {*}[Inverter $sizes body $ben_b_from ben_b]
    lappend lines ".ends $name"
    return [join $lines \n]
}

proc ::ossamux::netlist::Phases {sizes} {
    set l [dict get $sizes driver_l]
    set lines [list "* en_b path: three inverters"]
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
    return $lines
}

proc ::ossamux::netlist::mux_channel {sizes} {
    set lines [list [tg_switch $sizes] "" [gate_driver $sizes] ""]
    lappend lines ".subckt mux_channel in out sel vdd vss"
    lappend lines "xdriver sel en en_b ben ben_b vdd vss gate_driver"
    lappend lines "xswitch in out en en_b ben ben_b vdd vss tg_switch"
    lappend lines ".ends mux_channel"
    return [join $lines \n]
}

# Eight channels, each its own instance, so that each draws its own mismatch
proc ::ossamux::netlist::Mux8 {channel} {
    set ins  [lmap k {0 1 2 3 4 5 6 7} {string cat in $k}]
    set sels [lmap k {0 1 2 3 4 5 6 7} {string cat sel $k}]
    set lines [list ".subckt mux8 $ins $sels out vdd vss"]
    foreach k {0 1 2 3 4 5 6 7} {
        lappend lines "xch$k in$k out sel$k vdd vss $channel"
    }
    lappend lines ".ends mux8"
    return [join $lines \n]
}

proc ::ossamux::netlist::mux8 {sizes} {
    return [join [list [mux_channel $sizes] "" [Mux8 mux_channel]] \n]
}

# The series resistor is split into equal parallel strips, each its own
# instance. The diodes clamp the pad to the rails ahead of the resistor.
proc ::ossamux::netlist::pad_cell {sizes} {
    set lines [list ".subckt pad_cell pad core vdd vss"]
    lappend lines "* clamps to the rails"
    lappend lines [format "%-10s %-5s %-5s %s area=%s perim=%s" xd_up pad vdd \
        sky130_fd_pr__diode_pd2nw_05v5 \
        [Diode area $sizes] [Diode perimeter $sizes]]
    lappend lines [format "%-10s %-5s %-5s %s area=%s perim=%s" xd_down vss pad \
        sky130_fd_pr__diode_pw2nd_05v5 \
        [Diode area $sizes] [Diode perimeter $sizes]]
    lappend lines "* series resistor"
    set w [dict get $sizes pad_res_w]
    set l [dict get $sizes pad_res_l]
    for {set k 0} {$k < [dict get $sizes pad_res_strips]} {incr k} {
        lappend lines [format "%-10s %-5s %-5s %-4s %s w=%s l=%s" xres$k pad core vss \
            sky130_fd_pr__res_high_po $w $l]
    }
    lappend lines ".ends pad_cell"
    return [join $lines \n]
}

proc ::ossamux::netlist::Diode {what sizes} {
    set w [dict get $sizes diode_w]
    set l [dict get $sizes diode_l]
    if {$what eq "area"} {
        return [format %.6g [expr {$w * $l}]]
    }
    return [format %.6g [expr {2.0 * ($w + $l)}]]
}

proc ::ossamux::netlist::Top {sizes mux} {
    set pins [lmap k {0 1 2 3 4 5 6 7} {string cat pin $k}]
    set ins  [lmap k {0 1 2 3 4 5 6 7} {string cat in $k}]
    set sels [lmap k {0 1 2 3 4 5 6 7} {string cat sel $k}]
    set lines [list ".subckt ossamux $ins $sels out vdd vss"]
    foreach k {0 1 2 3 4 5 6 7} {
        lappend lines "xpad$k in$k pin$k vdd vss pad_cell"
    }
    lappend lines "xmux $pins $sels out vdd vss mux8"
    set side [dict get $sizes cap_side]
    lappend lines "xcap out vss sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
    lappend lines ".ends ossamux"
    return [join $lines \n]
}

proc ::ossamux::netlist::ossamux {sizes} {
    return [join [list [mux8 $sizes] "" [pad_cell $sizes] "" [Top $sizes mux8]] \n]
}

# ----------------------------------------------------------------------------
# Plain cells, kept for comparison runs
# ----------------------------------------------------------------------------

proc ::ossamux::netlist::plain_switch {sizes {name plain_switch}} {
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
    lappend lines {*}[Dummies $sizes "" $n $p]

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

proc ::ossamux::netlist::plain_driver {sizes {name plain_driver}} {
    set lines [list ".subckt $name sel en en_b vdd vss"]
    lappend lines {*}[Phases $sizes]
    lappend lines ".ends $name"
    return [join $lines \n]
}

proc ::ossamux::netlist::plain_channel {sizes} {
    set lines [list [plain_switch $sizes] ""]
    lappend lines ".subckt plain_channel in out sel vdd vss"
    lappend lines "xdriver sel en en_b vdd vss plain_driver"
    lappend lines "xswitch in out en en_b vdd vss plain_switch"
    lappend lines ".ends plain_channel"
    return [join $lines \n]
}

# mux8 and ossamux built from the plain channel, for runs of the same
# benches on the plain gate. Written to build/ only.
proc ::ossamux::netlist::plain_mux8 {sizes} {
    return [join [list [plain_channel $sizes] "" [plain_driver $sizes] "" \
        [Mux8 plain_channel]] \n]
}

proc ::ossamux::netlist::plain_ossamux {sizes} {
    return [join [list [plain_mux8 $sizes] "" [pad_cell $sizes] "" [Top $sizes mux8]] \n]
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc ::ossamux::netlist::write {sizes_path folder} {
    set sizes [ossamux::sizes::load $sizes_path]
    set written {}
    foreach cell [cells] {
        lappend written [Write $folder $cell $cell [$cell $sizes]]
    }

    # the plain gate under the top cells' names, for the same benches
    set plain [file join $folder plain]
    foreach cell {mux8 ossamux} {
        lappend written [Write $plain $cell "$cell of the plain gate" [plain_$cell $sizes]]
    }
    return $written
}

proc ::ossamux::netlist::Write {folder cell description text} {
    file mkdir $folder
    set path [file join $folder $cell.spice]
    set handle [open $path w]
    puts $handle "* [string repeat - 76]"
    puts $handle "* $cell.spice    Schematic of $description"
    puts $handle "* [string repeat - 76]"
    puts $handle "* Generated by bin/ossamux netlist from cells/sizes.txt. Edit the sizes"
    puts $handle "* file or lib/ossamux/netlist.tcl, never this file."
    puts $handle ""
    puts $handle $text
    close $handle
    return $path
}

package provide ossamux::netlist 0.1
