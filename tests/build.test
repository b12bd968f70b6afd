# ----------------------------------------------------------------------------
# build.test    Makefile rules on the kit and on failed layouts
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build test build]
file delete -force $scratch
file mkdir $scratch

# A copy of the sources that the netlist and layout rules read
proc copy {name {patch ""}} {
    global root scratch
    set copy [file join $scratch $name]
    file mkdir $copy
    foreach item {Makefile bin lib layout cells} {
        file copy [file join $root $item] $copy
    }
    if {$patch ne ""} {
        exec patch -p1 -d $copy -i [file join $root tests cases $patch] 2>@1
    }
    return $copy
}

# Exit status and output of make in a folder, with PDK_ROOT set or unset
proc make {folder kit args} {
    set command [list env]
    if {$kit eq ""} {
        lappend command -u PDK_ROOT
    } else {
        lappend command PDK_ROOT=$kit
    }
    set status [catch {exec {*}$command make --no-print-directory -C $folder {*}$args 2>@1} output]
    return [list $status $output]
}

set empty [file join $scratch empty_kit]
file mkdir $empty
set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

# ----------------------------------------------------------------------------
# PDK_ROOT
# ----------------------------------------------------------------------------

test build-kit-empty {a PDK_ROOT without sky130A stops make with a message naming PDK_ROOT} -body {
    make [copy empty] $empty netlists
} -match glob -result "1 {*PDK_ROOT is '$empty', which holds no sky130A*}"

test build-kit-nokit {a PDK_ROOT that is not there stops make the same way} -body {
    make [copy nokit] [file join $scratch nokit] netlists
} -match glob -result "1 {*PDK_ROOT is '*nokit', which holds no sky130A*}"

test build-kit-clean {clean runs without the kit} -body {
    lindex [make [copy clean] $empty clean] 0
} -result 0

test build-kit-unset {with PDK_ROOT unset the default kit is exported and a layout builds} -body {
    set copy [copy unset]
    lassign [make $copy "" build/gds/gate_driver.gds] status output
    list $status [expr {[file size [file join $copy build gds gate_driver.gds]] > 0}]
} -result {0 1}

# ----------------------------------------------------------------------------
# Failed layouts
# ----------------------------------------------------------------------------

test build-empty-gds {a layout rule whose GDS is empty fails and leaves no GDS} -body {
    set copy [copy empty_gds gds_written_empty.patch]
    set first [lindex [make $copy $kit build/gds/gate_driver.gds] 0]
    set left [file exists [file join $copy build gds gate_driver.gds]]
    set second [lindex [make $copy $kit build/gds/gate_driver.gds] 0]
    list $first $left $second
} -result {1 0 1}

cleanupTests
