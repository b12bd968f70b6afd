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
    set found [devices [file join $scratch tg_switch.spice] tg_switch]
    list [dict get $found n_main] [dict get $found p_main] \
         [dict get $found n_dummy] [dict get $found p_dummy] [dict get $found n_edge]
} -result {{5.000 0.25 4} {5.000 0.25 6} {5.000 0.25 2} {5.000 0.25 3} {5.000 0.25 2}}

test netlist-ports {port order of each cell} -body {
    ossamux::netlist::write [file join $cases sizes_small.txt] $scratch
    list [ports [file join $scratch tg_switch.spice] tg_switch] \
         [ports [file join $scratch gate_driver.spice] gate_driver] \
         [ports [file join $scratch mux_channel.spice] mux_channel]
} -result {{in out en en_b vdd vss} {sel en en_b vdd vss} {in out sel vdd vss}}

test netlist-no-own-m {no m= on an instance of an own subcircuit} -body {
    ossamux::netlist::write [file join $root cells sizes.txt] $scratch
    set bad {}
    foreach path [glob -directory $scratch *.spice] {
        set handle [open $path r]
        foreach line [split [read $handle] \n] {
            if {[regexp -nocase {^x\S+\s.*\s(tg_switch|gate_driver|mux_channel)(\s.*)?\sm=} $line]} {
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
# Layout script reads the same sizes
# ----------------------------------------------------------------------------

set magic [list magic -dnull -noconsole -rcfile \
    [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]

proc probe {sizes} {
    global magic cases
    set ::env(OSSAMUX_SIZES) $sizes
    return [exec {*}$magic [file join $cases layout_probe.tcl] </dev/null 2>@1]
}

test netlist-layout-agree {layout fingers and widths equal the netlist's} -body {
    set sizes [file join $cases sizes_small.txt]
    ossamux::netlist::write $sizes $scratch
    set found [devices [file join $scratch tg_switch.spice] tg_switch]
    set drawn {}
    foreach line [split [probe $sizes] \n] {
        if {[regexp {^PROBE (\S) (\d+) (\d+) (\d+) (\S+)} $line -> type main dummy edge height]} {
            dict set drawn $type [list $main $dummy $edge $height]
        }
    }
    set mismatch {}
    foreach type {n p} {
        lassign [dict get $drawn $type] main dummy edge height
        foreach {device count} [list ${type}_main $main ${type}_dummy $dummy ${type}_edge $edge] {
            lassign [dict get $found $device] w l m
            if {$m != $count || abs($w - $height) > 1e-6} {
                lappend mismatch "$device: netlist $m x $w, layout $count x $height"
            }
        }
    }
    list [dict size $drawn] $mismatch
} -result {2 {}}

test netlist-layout-garbled {the layout script fails on garbled sizes} -body {
    set status [catch {probe [file join $cases sizes_garbled.txt]} output]
    list $status [string match "*'nfet_w' is not a number*" $output]
} -result {1 1}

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

test netlist-layout-devices {both layout scripts draw the devices that the netlist holds} -body {
    set sizes [file join $cases sizes_driver.txt]
    set folder [file join $scratch layout]
    lassign [build_case $sizes $folder] status output
    if {$status} {
        error "layout build failed: [string range $output end-600 end]"
    }
    ossamux::netlist::write $sizes $folder
    set wanted [tally [file join $folder mux_channel.spice] tg_switch]
    dict for {key count} [tally [file join $folder gate_driver.spice] gate_driver] {
        dict incr wanted $key $count
    }

    set ::env(OSSAMUX_BUILD) $folder
    set ::env(OSSAMUX_CELLS) mux_channel
    set text [exec {*}$magic [file join $cases extract_probe.tcl] </dev/null 2>@1]
    unset ::env(OSSAMUX_BUILD)
    set drawn [dict create]
    foreach line [split $text \n] {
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

test netlist-driver-garbled {the driver layout script fails on garbled sizes} -body {
    lassign [build_case [file join $cases sizes_garbled.txt] [file join $scratch garbled]] status output
    list $status [string match "*'nfet_w' is not a number*" $output] \
        [file exists [file join $scratch garbled gds gate_driver.gds]]
} -result {1 1 0}

test netlist-mult-beside-m {every kit device with fingers carries mult equal to m} -body {
    set bad {}
    foreach cell {tg_switch gate_driver} {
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
