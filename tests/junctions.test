# ----------------------------------------------------------------------------
# junctions.test    Junctions restored on a copy of an extracted netlist
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::junctions

set cases [file join $root tests cases]
set scratch [file join $root build test junctions]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# A netlist in the scratch folder made of the case with one line replaced
proc variant {name pattern replacement} {
    global cases scratch
    set text [slurp [file join $cases junctions_extracted.spice]]
    set path [file join $scratch $name.spice]
    set handle [open $path w]
    puts -nonewline $handle [regsub -all -line $pattern $text $replacement]
    close $handle
    return $path
}

set from [file join $cases junctions_extracted.spice]

test junctions-count {the two devices with drain and source on one net and no source share change} -body {
    ossamux::junctions::restore $from [file join $scratch restored.spice]
} -result 2

test junctions-lines {each takes its drain's area and perimeter, and no other line moves} -body {
    ossamux::junctions::restore $from [file join $scratch restored.spice]
    set before [split [slurp $from] \n]
    set after [split [slurp [file join $scratch restored.spice]] \n]
    set differ {}
    foreach a $before b $after {
        if {$a ne $b} {
            lappend differ [lindex $b 0] [lrange $b 6 end]
        }
    }
    set differ
} -result {X0 {ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.25} X2 {ad=1.425 pd=10.57 as=1.425 ps=10.57 w=5 l=0.25}}

test junctions-own-share {a device that already holds a source share keeps it} -body {
    ossamux::junctions::restore $from [file join $scratch restored.spice]
    lsearch -inline -glob [split [slurp [file join $scratch restored.spice]] \n] {X3 *}
} -result {X3 out__label4xt2 en__a_1 out__label4xt2 vss__label1xt8 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.2 ps=1.3 w=5 l=0.25}

test junctions-missing {a netlist that is not there fails} -body {
    ossamux::junctions::restore [file join $scratch none.spice] [file join $scratch out.spice]
} -returnCodes error -match glob -result {netlist */none.spice cannot be read}

test junctions-no-folder {an output folder that is not there fails} -body {
    ossamux::junctions::restore $from [file join $scratch none out.spice]
} -returnCodes error -match glob -result {folder */none of * is not there}

test junctions-no-area {a device without its ad fails} -body {
    ossamux::junctions::restore [variant no_area { ad=1\.425 } { }] [file join $scratch out.spice]
} -returnCodes error -match glob -result {*no_area.spice:5: no number for ad}

test junctions-garbled {a garbled number fails} -body {
    ossamux::junctions::restore [variant garbled {ps=1\.3 } {ps=1.3um }] [file join $scratch out.spice]
} -returnCodes error -match glob -result {*garbled.spice:6: no number for ps}

test junctions-stray {a stray word among the parameters fails} -body {
    ossamux::junctions::restore [variant stray { w=5 l=0.25$} { w=5 l=0.25 extra}] [file join $scratch out.spice]
} -returnCodes error -match glob -result {*stray.spice:3: 'extra' is not a parameter}

test junctions-continuation {a continuation line fails} -body {
    ossamux::junctions::restore [variant continued { w=5 l=0.25$} "\n+ w=5 l=0.25"] [file join $scratch out.spice]
} -returnCodes error -match glob -result {*continued.spice:4: continuation lines are not read}

test junctions-no-device {a netlist without a kit fet fails} -body {
    ossamux::junctions::restore [variant none {^X.*$} {}] [file join $scratch out.spice]
} -returnCodes error -match glob -result {*none.spice holds no kit fet}

cleanupTests
