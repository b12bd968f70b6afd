# ----------------------------------------------------------------------------
# driver.test    Pins and refused sizes of the gate_driver layout
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build test driver]
file delete -force $scratch
file mkdir $scratch

set magic [list magic -dnull -noconsole -rcfile \
    [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]

# Exit status and output of the driver script on one sizes file, built
# into its own folder; a patch applies to a copy of the sources
proc build {name sizes {patch ""}} {
    global magic root scratch
    set source $root
    if {$patch ne ""} {
        set source [file join $scratch $name sources]
        file mkdir $source
        foreach item {layout lib cells} {
            file copy [file join $root $item] $source
        }
        exec patch -p1 -d $source -i [file join $root tests cases $patch] 2>@1
    }
    set ::env(OSSAMUX_SIZES) $sizes
    set ::env(OSSAMUX_BUILD) [file join $scratch $name]
    set status [catch {
        exec {*}$magic [file join $source layout gate_driver.tcl] </dev/null 2>@1
    } output]
    unset ::env(OSSAMUX_SIZES) ::env(OSSAMUX_BUILD)
    return [list $status $output]
}

proc gds {name} {
    global scratch
    set path [file join $scratch $name gds gate_driver.gds]
    return [expr {[file exists $path] && [file size $path] > 0}]
}

# Pin file rows as name -> {layer x1 y1 x2 y2}
proc pins {name} {
    global scratch
    set handle [open [file join $scratch $name mag gate_driver.pins] r]
    set found [dict create]
    foreach line [split [read $handle] \n] {
        if {[llength $line] == 6} {
            dict set found [lindex $line 0] [lrange $line 1 end]
        }
    }
    close $handle
    return $found
}

proc centre {box} {
    lassign $box - x1 - x2 -
    return [expr {($x1 + $x2) / 2.0}]
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

test driver-pins-file {the pin file holds every port of the schematic on its layer} -body {
    lassign [build sizes [file join $root cells sizes.txt]] status output
    if {$status} {
        error "driver build failed: [string range $output end-600 end]"
    }
    lmap {name box} [pins sizes] {list $name [lindex $box 0]}
} -result {{sel metal2} {en metal2} {en_b metal2} {ben metal2} {ben_b metal2} {vdd metal1} {vss metal1}}

test driver-pins-band {the four phase pins share one band} -body {
    set found [pins sizes]
    llength [lsort -unique [lmap name {en en_b ben ben_b} {lmap index {2 4} {lindex [dict get $found $name] $index}}]]
} -result 1

test driver-pins-middle {each pair of phase pins lies symmetric about the middle} -body {
    set found [pins sizes]
    set width [lindex [dict get $found vdd] 3]
    lmap {one other} {en en_b ben ben_b} {
        format %.3f [expr {[centre [dict get $found $one]] + [centre [dict get $found $other]] - $width}]
    }
} -result {0.000 0.000}

test driver-pins-sides {en lies left of the middle, en_b right, each body pin outside its gate phase} -body {
    set found [pins sizes]
    set middle [expr {[lindex [dict get $found vdd] 3] / 2.0}]
    list [expr {[centre [dict get $found ben_b]] < [centre [dict get $found en]]}] \
         [expr {[centre [dict get $found en]] < $middle}] \
         [expr {[centre [dict get $found en_b]] > $middle}] \
         [expr {[centre [dict get $found ben]] > [centre [dict get $found en_b]]}]
} -result {1 1 1 1}

test driver-ports-order {the cell's ports are numbered in the schematic's order} -body {
    set handle [open [file join $scratch sizes mag gate_driver.mag] r]
    set text [read $handle]
    close $handle
    set order {}
    foreach {- name index} [regexp -all -inline {flabel \S+ [^\n]* (\S+)\nport (\d+) } $text] {
        lappend order $index $name
    }
    dict values [lsort -stride 2 -integer -index 0 $order]
} -result {sel en en_b ben ben_b vdd vss}

test driver-pins-off-middle {phase pins off the middle by one grid step stop the build} -body {
    lassign [build off_middle [file join $root cells sizes.txt] driver_pins_off_middle.patch] status output
    list $status [string match "*lie off symmetry about the middle*" $output] [gds off_middle]
} -result {1 1 0}

# ----------------------------------------------------------------------------
# Refused sizes
# ----------------------------------------------------------------------------

test driver-release-offset {a release offset other than 1 stops the build} -body {
    lassign [build offset [file join $cases sizes_offset_negative.txt]] status output
    list $status [string match "*body_release_offset 1), sizes ask for -1*" $output] [gds offset]
} -result {1 1 0}

test driver-pass-fingers {a pass gate of two fingers stops the build} -body {
    lassign [build pass_two [file join $cases sizes_pass_two.txt]] status output
    list $status [string match "*pass gate of one finger, sizes ask for 2*" $output] [gds pass_two]
} -result {1 1 0}

test driver-reach-inside {a finger at the tap reach is drawn} -body {
    lassign [build reach_inside [file join $cases sizes_reach_inside.txt]] status output
    list $status [gds reach_inside]
} -result {0 1}

test driver-reach-pfet {a pfet finger 5 nm past the tap reach stops the build} -body {
    lassign [build reach_pfet [file join $cases sizes_reach_pfet.txt]] status output
    list $status [string match "*up to 14.585 um, sizes ask for 14.590 um fingers in body_wp*" $output] \
        [gds reach_pfet]
} -result {1 1 0}

test driver-reach-nfet {an nfet finger 5 nm past the tap reach stops the build} -body {
    lassign [build reach_nfet [file join $cases sizes_reach_nfet.txt]] status output
    list $status [string match "*up to 14.585 um, sizes ask for 14.590 um fingers in first_wn*" $output] \
        [gds reach_nfet]
} -result {1 1 0}

test driver-sizes-missing {a sizes file that is not there stops the build} -body {
    lassign [build missing [file join $scratch nothing.txt]] status output
    list $status [string match "*cannot be read*" $output] [gds missing]
} -result {1 1 0}

cleanupTests
