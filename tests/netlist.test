# ----------------------------------------------------------------------------
# netlist.test    Netlist writer and its agreement with the layout
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::netlist

set cases [file join $root tests cases]
set scratch [file join $root build test netlist]
file mkdir $scratch

# Device lines of one subcircuit as name -> {w l m}
proc devices {path cell} {
    set handle [open $path r]
    set inside 0
    set found [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp "^\\.subckt $cell " $line]} {
            set inside 1
        } elseif {[regexp {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^x(\S+)\s.*\sw=(\S+)\s+l=(\S+)} $line -> name w l]} {
            set m 1
            regexp {\sm=(\d+)} $line -> m
            dict set found $name [list $w $l $m]
        }
    }
    close $handle
    return $found
}

proc ports {path cell} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regexp -line "^\\.subckt $cell (.*)\$" $text -> ports
    return $ports
}

# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

test netlist-switch-devices {switch devices follow the sizes} -body {
    ossamux::netlist::write [file join $cases sizes_small.txt] $scratch
    set found [devices [file join $scratch plain_switch.spice] plain_switch]
    list [dict get $found n_main] [dict get $found p_main] \
         [dict get $found n_dummy] [dict get $found p_dummy] [dict get $found n_edge]
} -result {{5.000 0.25 4} {5.000 0.25 6} {5.000 0.25 2} {5.000 0.25 3} {5.000 0.25 2}}

test netlist-bulk-devices {bulk-switched devices follow their own rows} -body {
    ossamux::netlist::write [file join $cases sizes_small.txt] $scratch
    set found [devices [file join $scratch tg_switch.spice] tg_switch]
    list [dict get $found n_main] [dict get $found p_main] \
         [dict get $found n_dummy] [dict get $found p_dummy] \
         [dict get $found n_tie] [dict get $found p_rail]
} -result {{5.000 0.25 16} {5.000 0.25 25} {5.000 0.25 8} {6.250 0.25 10} {2 0.25 1} {4 0.25 1}}

# Nodes of one device line: drain gate source body
proc nodes {path cell name} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set inside 0
    foreach line [split $text \n] {
        if {[regexp "^\\.subckt $cell " $line]} {
            set inside 1
        } elseif {$inside && [lindex $line 0] eq $name} {
            return [lrange $line 1 4]
        }
    }
    error "$name not found in $cell"
}

test netlist-bulk-bodies {main devices in switched wells, ties and dummies as planned} -body {
    ossamux::netlist::write [file join $cases sizes_small.txt] $scratch
    set path [file join $scratch tg_switch.spice]
    lmap name {xn_main xp_main xn_tie xn_rail xp_tie xp_rail xn_dummy xp_dummy} {
        nodes $path tg_switch $name
    }
} -result {{in en out nbody} {in en_b out pbody} {nbody ben in nbody} {nbody ben_b vss vss} {pbody ben_b in pbody} {pbody ben vdd vdd} {out en_b out vss} {out en out vdd}}

test netlist-bulk-pfet-sides {the main pfet's out side is drawn smaller than its input side} -body {
    ossamux::netlist::write [file join $cases sizes_small.txt] $scratch
    set handle [open [file join $scratch tg_switch.spice] r]
    set text [read $handle]
    close $handle
    regexp -line {^xp_main .* ad=(\S+) as=(\S+) pd=(\S+) ps=(\S+)} $text -> ad as pd ps
    regexp -line {^xn_main .* ad=(\S+) as=(\S+)} $text -> nad nas
    list [format %.2f [expr {$as / $ad}]] [expr {$ps < $pd}] [format %.2f [expr {$nas / $nad}]]
} -result {0.50 1 1.00}

test netlist-body-phases {each body phase is one inverter after the opposite gate phase} -body {
    ossamux::netlist::write [file join $cases sizes_small.txt] $scratch
    set path [file join $scratch gate_driver.spice]
    lmap name {xn_ben xp_ben xn_ben_b xp_ben_b} {
        lrange [nodes $path gate_driver $name] 0 1
    }
} -result {{ben en_b} {ben en_b} {ben_b en} {ben_b en}}

# The sizes_small.txt copy with another release offset
proc offset_sizes {offset} {
    global cases scratch
    set handle [open [file join $cases sizes_small.txt] r]
    set text [read $handle]
    close $handle
    regsub -line {^body_release_offset\s+\S+} $text "body_release_offset $offset" text
    set path [file join $scratch sizes_offset_$offset.txt]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test netlist-body-release-offsets {the body phases move to earlier driver nodes for offsets 0 and -1} -body {
    set result {}
    foreach offset {0 -1} {
        set folder [file join $scratch offset_$offset]
        ossamux::netlist::write [offset_sizes $offset] $folder
        set path [file join $folder gate_driver.spice]
        lappend result [lmap name {xn_ben xp_ben_b} {lrange [nodes $path gate_driver $name] 0 1}]
    }
    set result
} -result {{{ben buf2} {ben_b inv2}} {{ben inv1} {ben_b pass}}}

test netlist-bulk-edge-odd {after an odd count of main fingers the edge finger sits on in at both sides} -body {
    ossamux::netlist::write [file join $cases sizes_small.txt] $scratch
    set path [file join $scratch tg_switch.spice]
    set found [devices $path tg_switch]
    list [nodes $path tg_switch xp_edge] [nodes $path tg_switch xp_edge_in] \
        [lindex [dict get $found p_edge] 2] [lindex [dict get $found p_edge_in] 2] \
        [nodes $path tg_switch xn_edge] [lindex [dict get $found n_edge] 2] \
        [dict exists $found n_edge_in]
} -result {{out vdd out pbody} {in vdd in pbody} 1 1 {out vss out nbody} 2 0}

test netlist-nets-edges {strip nets of rows with odd and even main counts} -body {
    list [ossamux::netlist::Nets {edge main main main edge}] \
        [ossamux::netlist::Nets {edge main main edge}] \
        [ossamux::netlist::Nets {edge main main dummy edge}]
} -result {{out out in out in in} {out out in out out} {out out in out out out}}

test netlist-ports {port order of each cell} -body {
    ossamux::netlist::write [file join $cases sizes_small.txt] $scratch
    set eight {0 1 2 3 4 5 6 7}
    list [ports [file join $scratch tg_switch.spice] tg_switch] \
         [ports [file join $scratch gate_driver.spice] gate_driver] \
         [ports [file join $scratch mux_channel.spice] mux_channel] \
         [ports [file join $scratch pad_cell.spice] pad_cell] \
         [expr {[ports [file join $scratch mux8.spice] mux8] eq
                "[lmap k $eight {string cat in $k}] [lmap k $eight {string cat sel $k}] out vdd vss"}] \
         [expr {[ports [file join $scratch ossamux.spice] ossamux] eq
                "[lmap k $eight {string cat in $k}] [lmap k $eight {string cat sel $k}] out vdd vss"}] \
         [ports [file join $scratch plain_switch.spice] plain_switch] \
         [ports [file join $scratch plain_driver.spice] plain_driver] \
         [ports [file join $scratch plain_channel.spice] plain_channel]
} -result {{in out en en_b ben ben_b vdd vss} {sel en en_b ben ben_b vdd vss} {in out sel vdd vss} {pad core vdd vss} 1 1 {in out en en_b vdd vss} {sel en en_b vdd vss} {in out sel vdd vss}}

# Instance lines of one subcircuit whose last word names a cell
proc instances {path cell} {
    set handle [open $path r]
    set inside 0
    set found {}
    foreach line [split [read $handle] \n] {
        if {[regexp "^\\.subckt $cell " $line]} {
            set inside 1
        } elseif {[regexp {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^x} $line]} {
            lappend found $line
        }
    }
    close $handle
    return $found
}

test netlist-mux8-repeated {mux8 holds eight repeated channel instances} -body {
    ossamux::netlist::write [file join $cases sizes_small.txt] $scratch
    set lines [instances [file join $scratch mux8.spice] mux8]
    list [llength $lines] [lsort -unique [lmap line $lines {lindex $line end}]] \
        [lmap line $lines {lindex $line 0}]
} -result {8 mux_channel {xch0 xch1 xch2 xch3 xch4 xch5 xch6 xch7}}

test netlist-top {ossamux: eight pad cells, mux8 on their core nets, the MIM on out} -body {
    ossamux::netlist::write [file join $cases sizes_small.txt] $scratch
    set lines [instances [file join $scratch ossamux.spice] ossamux]
    set pads [lsearch -all -inline $lines {* pad_cell}]
    set mux [lsearch -inline $lines {* mux8}]
    set cap [lsearch -inline $lines {*cap_mim_m3_1*}]
    list [llength $pads] [lindex $pads 3] [lrange $mux 1 8] $cap
} -result {8 {xpad3 in3 pin3 vdd vss pad_cell} {pin0 pin1 pin2 pin3 pin4 pin5 pin6 pin7} {xcap out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2}}

test netlist-plain-top {the plain top cell holds the plain channel under the same names} -body {
    ossamux::netlist::write [file join $cases sizes_small.txt] $scratch
    set path [file join $scratch plain ossamux.spice]
    list [lsort -unique [lmap line [instances $path mux8] {lindex $line end}]] \
        [llength [instances $path ossamux]]
} -result {plain_channel 10}

test netlist-no-own-m {no m= on an instance of an own subcircuit} -body {
    ossamux::netlist::write [file join $root cells sizes.txt] $scratch
    set bad {}
    foreach path [glob -directory $scratch *.spice] {
        set handle [open $path r]
        foreach line [split [read $handle] \n] {
            if {[regexp -nocase {^x\S+\s.*\s(tg_switch|gate_driver|mux_channel|mux8|pad_cell|plain_\w+)(\s.*)?\sm=} $line]} {
                lappend bad $line
            }
        }
        close $handle
    }
    set bad
} -result {}

test netlist-garbled {the command fails on garbled sizes} -body {
    set status [catch {exec tclsh [file join $root bin ossamux] netlist \
        [file join $cases sizes_garbled.txt] $scratch} output]
    list $status [string match "*'nfet_w' is not a number*" $output]
} -result {1 1}

test netlist-missing {the command fails on a missing entry} -body {
    set status [catch {exec tclsh [file join $root bin ossamux] netlist \
        [file join $cases sizes_missing.txt] $scratch} output]
    list $status [string match "*'out_fingers' is missing*" $output]
} -result {1 1}

# ----------------------------------------------------------------------------
# Layout scripts read the same sizes
# ----------------------------------------------------------------------------

set magic [list magic -dnull -noconsole -rcfile \
    [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]

# Device count of each model, width and length, summing m
proc tally {path cells} {
    set counts [dict create]
    foreach cell $cells {
        dict for {name row} [devices $path $cell] {
            lassign $row w l m
            set model [expr {[string index $name 0] eq "n" ? "nfet" : "pfet"}]
            dict incr counts [format "%s %.3f %.3f" $model $w $l] $m
        }
    }
    return $counts
}

proc build_case {sizes folder} {
    global magic root
    set ::env(OSSAMUX_SIZES) $sizes
    set ::env(OSSAMUX_BUILD) $folder
    file delete -force $folder
    set status [catch {
        exec {*}$magic [file join $root layout gate_driver.tcl] </dev/null 2>@1
        exec {*}$magic [file join $root layout mux_channel.tcl] </dev/null 2>@1
    } output]
    unset ::env(OSSAMUX_BUILD)
    return [list $status $output]
}

# Lines of the extract probe on built cells
proc probe {folder cells} {
    global magic cases
    set ::env(OSSAMUX_BUILD) $folder
    set ::env(OSSAMUX_CELLS) $cells
    set text [exec {*}$magic [file join $cases extract_probe.tcl] </dev/null 2>@1]
    unset ::env(OSSAMUX_BUILD)
    return $text
}

# Junction area and perimeter of each device type on one net of a
# subcircuit, from the ad, as, pd and ps of its device lines
proc junctions {path cell net} {
    set handle [open $path r]
    set inside 0
    set sums [dict create n {0.0 0.0} p {0.0 0.0}]
    foreach line [split [read $handle] \n] {
        if {[regexp "^\\.subckt $cell " $line]} {
            set inside 1
        } elseif {[regexp {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp {sky130_fd_pr__([np])fet} $line -> type]} {
            set m 1
            regexp {\sm=(\d+)} $line -> m
            lassign $line - drain - source
            lassign [dict get $sums $type] area perimeter
            foreach end [list $drain $source] a {ad as} p {pd ps} {
                if {$end eq $net && [regexp "\\s$a=(\\S+)" $line -> value]
                        && [regexp "\\s$p=(\\S+)" $line -> length]} {
                    set area [expr {$area + $m * $value}]
                    set perimeter [expr {$perimeter + $m * $length}]
                }
            }
            dict set sums $type [list $area $perimeter]
        }
    }
    close $handle
    return $sums
}

set number 0
foreach {label sizes} [list project [file join $root cells sizes.txt] \
        {pfet out side at half} [file join $cases sizes_driver.txt]] {
    incr number
    test netlist-layout-junctions-$number "$label: drawn junctions of in and out equal the schematic's ad, as, pd and ps" -body {
        set folder [file join $scratch junctions_$number]
        lassign [build_case $sizes $folder] status output
        if {$status} {
            error "layout build failed: [string range $output end-600 end]"
        }
        ossamux::netlist::write $sizes $folder
        set drawn [dict create]
        foreach line [split [probe $folder tg_switch] \n] {
            if {[regexp {^NODE \S+ (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> net na np pa pp]} {
                dict set drawn $net [dict create n [list $na $np] p [list $pa $pp]]
            }
        }
        set differ {}
        foreach net {in out} {
            set wanted [junctions [file join $folder tg_switch.spice] tg_switch $net]
            foreach type {n p} {
                foreach want [dict get $wanted $type] have [dict get $drawn $net $type] what {area perimeter} {
                    if {abs($have - $want) > 0.002 * $want} {
                        lappend differ "$type $net $what: schematic $want, layout $have"
                    }
                }
            }
        }
        set differ
    } -result {}
}

test netlist-layout-devices {both layout scripts draw the devices that the netlist holds} -body {
    set sizes [file join $cases sizes_driver.txt]
    set folder [file join $scratch layout]
    lassign [build_case $sizes $folder] status output
    if {$status} {
        error "layout build failed: [string range $output end-600 end]"
    }
    ossamux::netlist::write $sizes $folder
    set wanted [tally [file join $folder mux_channel.spice] {tg_switch gate_driver}]
    set drawn [dict create]
    foreach line [split [probe $folder mux_channel] \n] {
        if {[regexp {^DEVICE \S+ sky130_fd_pr__(\w+)_01v8 (\S+) (\S+)} $line -> model w l]} {
            dict incr drawn "$model $w $l"
        }
    }
    set differ {}
    foreach key [lsort -unique [concat [dict keys $wanted] [dict keys $drawn]]] {
        set a [expr {[dict exists $wanted $key] ? [dict get $wanted $key] : 0}]
        set b [expr {[dict exists $drawn $key] ? [dict get $drawn $key] : 0}]
        if {$a != $b} {
            lappend differ "$key: netlist $a, layout $b"
        }
    }
    list [expr {[dict size $drawn] > 0}] $differ
} -result {1 {}}

test netlist-layout-garbled {the layout scripts fail on garbled sizes and leave no GDS} -body {
    lassign [build_case [file join $cases sizes_garbled.txt] [file join $scratch garbled]] status output
    list $status [string match "*'nfet_w' is not a number*" $output] \
        [file exists [file join $scratch garbled gds gate_driver.gds]] \
        [file exists [file join $scratch garbled gds mux_channel.gds]]
} -result {1 1 0 0}

test netlist-mult-beside-m {every kit device with fingers carries mult equal to m} -body {
    set bad {}
    foreach cell {iso_nfet tg_switch gate_driver pad_cell plain_switch plain_driver} {
        set handle [open [file join $root cells $cell.spice] r]
        foreach line [split [read $handle] \n] {
            if {[regexp {sky130_fd_pr__} $line] && [regexp {\sm=(\d+)} $line -> m]} {
                if {![regexp {\smult=(\d+)} $line -> mult] || $mult != $m} {
                    lappend bad [lindex $line 0]
                }
            }
        }
        close $handle
    }
    set bad
} -result {}

cleanupTests
