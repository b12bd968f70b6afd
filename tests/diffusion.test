# ----------------------------------------------------------------------------
# diffusion.test    Source and drain diffusion, and wrdata columns
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::sizes
package require ossamux::netlist
package require ossamux::ngspice

set cases [file join $root tests cases]

set small [ossamux::sizes::load [file join $cases sizes_small.txt]]
set project [ossamux::sizes::load [file join $root cells sizes.txt]]

# Numbers within 1e-9 relative
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {![string is double -strict $have]} {
            return 0
        }
        if {abs($have - $want) > 1e-9 * max(abs($want), 1e-12)} {
            return 0
        }
    }
    return 1
}
customMatch near near

proc group {sizes type name} {
    set row [dict get [ossamux::netlist::diffusion $sizes $type] $name]
    lmap key {count width ad as pd ps area perimeter sides} {dict get $row $key}
}

# Out plus in area
proc row_area {sizes type} {
    set total 0.0
    dict for {name row} [ossamux::netlist::diffusion $sizes $type] {
        set total [expr {$total + [dict get $row count] * [dict get $row area]}]
        if {$name eq "main"} {
            set total [expr {$total + [dict get $row count] * [dict get $row ad]}]
        }
    }
    return $total
}

proc row_perimeter {sizes type} {
    set total 0.0
    dict for {name row} [ossamux::netlist::diffusion $sizes $type] {
        set total [expr {$total + [dict get $row count] * [dict get $row perimeter]}]
        if {$name eq "main"} {
            set total [expr {$total + [dict get $row count] * [dict get $row pd]}]
        }
    }
    return $total
}

# Drawn area and perimeter
proc drawn {sizes type} {
    set count [expr {2 * [dict get $sizes edge_fingers] + [dict get $sizes ${type}fet_fingers]
        + [dict get $sizes ${type}fet_dummy_fingers]}]
    set w [ossamux::sizes::finger $sizes ${type}fet_w ${type}fet_fingers]
    set area [expr {(2 * 0.285 + ($count - 1) * 0.28) * $w}]
    set perimeter [expr {2 * (2 * $w + 0.57) + ($count - 1) * 2 * ($w + 0.28)}]
    return [list $area $perimeter]
}

# ----------------------------------------------------------------------------
# Small switch, nfet row
# ----------------------------------------------------------------------------

# edge, main x4, dummy x2, edge

test diffusion-1.1 {nfet main fingers: a half strip on each side, one side on out} -body {
    group $small n main
} -match near -result {4 5 0.7 0.7 5.28 5.28 0.7 5.28 1}

test diffusion-1.2 {nfet dummy fingers: both half strips on out} -body {
    group $small n dummy
} -match near -result {2 5 0.7 0.7 5.28 5.28 1.4 10.56 2}

test diffusion-1.3 {nfet edge fingers: an end strip and a half strip each} -body {
    group $small n edge
} -match near -result {2 5 1.0625 1.0625 7.925 7.925 2.125 15.85 2}

test diffusion-1.4 {the groups come main, dummy, edge} -body {
    dict keys [ossamux::netlist::diffusion $small n]
} -result {main dummy edge}

# ----------------------------------------------------------------------------
# Small switch, pfet row
# ----------------------------------------------------------------------------

# edge, dummy x3, main x6, edge

test diffusion-2.1 {pfet main fingers} -body {
    group $small p main
} -match near -result {6 5 0.7 0.7 5.28 5.28 0.7 5.28 1}

test diffusion-2.2 {pfet dummy fingers} -body {
    group $small p dummy
} -match near -result {3 5 0.7 0.7 5.28 5.28 1.4 10.56 2}

test diffusion-2.3 {pfet edge fingers} -body {
    group $small p edge
} -match near -result {2 5 1.0625 1.0625 7.925 7.925 2.125 15.85 2}

# ----------------------------------------------------------------------------
# Other rows
# ----------------------------------------------------------------------------

test diffusion-3.1 {a dummy of another width takes its own width} -body {
    set sizes [dict replace $small nfet_dummy_w 6]
    concat [group $sizes n dummy] [group $sizes n edge]
} -match near -result {2 3 0.42 0.42 3.28 3.28 0.84 6.56 2  2 5 1.0625 1.0625 7.925 7.925 2.125 15.85 2}

test diffusion-3.2 {no dummies leave an empty group} -body {
    group [dict replace $small nfet_dummy_w 0 nfet_dummy_fingers 0] n dummy
} -result {0 0 0 0 0 0 0 0 0}

test diffusion-3.3 {without edge fingers the end strips fall to the outer fingers} -body {
    set sizes [dict replace $small edge_fingers 0]
    concat [group $sizes n main] [group $sizes n dummy] [lindex [group $sizes n edge] 0]
} -match near -result {4 5 0.7 0.88125 5.28 6.6025 0.88125 6.6025 1  2 5 0.7 1.0625 5.28 7.925 1.7625 13.205 2  0}

test diffusion-3.4 {the edge fingers take the main width} -body {
    lindex [group [dict replace $small nfet_w 24 pfet_w 36] n edge] 1
} -match near -result 6

# ----------------------------------------------------------------------------
# Row totals
# ----------------------------------------------------------------------------

set number 0
foreach {label sizes} [list small $small project $project \
        {small without dummies} [dict replace $small pfet_dummy_w 0 pfet_dummy_fingers 0 \
            nfet_dummy_w 0 nfet_dummy_fingers 0] \
        {small with two edge fingers} [dict replace $small edge_fingers 2]] {
    foreach type {n p} {
        incr number
        test diffusion-4.$number "$label ${type}fet row: out and in areas make the drawn area" -body {
            row_area $sizes $type
        } -match near -result [lindex [drawn $sizes $type] 0]
        incr number
        test diffusion-4.$number "$label ${type}fet row: perimeters hold each strip's edges" -body {
            row_perimeter $sizes $type
        } -match near -result [lindex [drawn $sizes $type] 1]
    }
}

# ----------------------------------------------------------------------------
# wrdata columns
# ----------------------------------------------------------------------------

test diffusion-5.1 {each vector follows its scale} -body {
    set data [ossamux::ngspice::columns [file join $cases wrdata_good.txt] {first second}]
    list [dict keys $data] [dict get $data scale] [dict get $data first] [dict get $data second]
} -result {{scale first second} {0.00000000e+00 1.00000000e-02 2.00000000e-02} {1.00000000e-03 1.10000000e-03 1.21000000e-03} {2.00000000e-03 2.20000000e-03 2.42000000e-03}}

test diffusion-5.2 {a missing file fails} -body {
    ossamux::ngspice::columns [file join $cases no_such_wrdata.txt] {first second}
} -returnCodes error -match glob -result {wrdata file */no_such_wrdata.txt was not written}

test diffusion-5.3 {an empty file fails} -body {
    ossamux::ngspice::columns [file join $cases wrdata_empty.txt] {first second}
} -returnCodes error -match glob -result {wrdata file */wrdata_empty.txt is empty}

test diffusion-5.4 {a file of blank lines fails} -body {
    ossamux::ngspice::columns [file join $cases wrdata_blank.txt] {first second}
} -returnCodes error -match glob -result {wrdata file */wrdata_blank.txt is empty}

test diffusion-5.5 {a line one column short fails} -body {
    ossamux::ngspice::columns [file join $cases wrdata_columns.txt] {first second}
} -returnCodes error -match glob -result {*wrdata_columns.txt:2: expected 4 columns, got 3}

test diffusion-5.6 {more names than vectors fail} -body {
    ossamux::ngspice::columns [file join $cases wrdata_good.txt] {first second third}
} -returnCodes error -match glob -result {*wrdata_good.txt:1: expected 6 columns, got 4}

test diffusion-5.7 {a letter in a field fails} -body {
    ossamux::ngspice::columns [file join $cases wrdata_garbled.txt] {first second}
} -returnCodes error -match glob -result {*wrdata_garbled.txt:2: '2.2e-03V' is not a finite number}

test diffusion-5.8 {a nan field fails} -body {
    ossamux::ngspice::columns [file join $cases wrdata_nan.txt] {first second}
} -returnCodes error -match glob -result {*wrdata_nan.txt:2: 'nan' is not a finite number}

test diffusion-5.9 {an infinite field fails} -body {
    ossamux::ngspice::columns [file join $cases wrdata_inf.txt] {first second}
} -returnCodes error -match glob -result {*wrdata_inf.txt:3: '-inf' is not a finite number}

test diffusion-5.10 {scale columns that differ fail} -body {
    ossamux::ngspice::columns [file join $cases wrdata_scale.txt] {first second}
} -returnCodes error -match glob -result {*wrdata_scale.txt:2: the scale columns differ}

cleanupTests
