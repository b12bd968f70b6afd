# ----------------------------------------------------------------------------
# models.test    Corner table and model lines of the loader
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::models

set scratch [file join $root build test models]
file delete -force $scratch
file mkdir $scratch

set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
set library  [file join $combined sky130.lib.spice]
set params   [file join $combined continuous]
set one_section [file join $root tests cases library_tt_only.spice]

proc write {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Runs a script with PDK_ROOT set to a value, or unset when value is {}
proc with_pdk_root {value script} {
    set saved $::env(PDK_ROOT)
    if {$value eq ""} {
        unset ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $value
    }
    set status [catch {uplevel 1 $script} result]
    set ::env(PDK_ROOT) $saved
    return -code $status $result
}

# ----------------------------------------------------------------------------
# Corner table
# ----------------------------------------------------------------------------

test models-locked {the locked corners} -body {
    ossamux::models::corners locked
} -result {tt ss_hot ss_cold ff_hot}

test models-crossings {the crossings of slow and cold, fast and hot, and passives against transistors} -body {
    ossamux::models::corners crossing
} -result {ss_cold_low ff_hot_high sf fs}

test models-corner-ss-hot {ss_hot is ss at 85 C with high passives and 1.8 V} -body {
    set corner [ossamux::models::corner ss_hot]
    list [dict get $corner process] [dict get $corner temp] [dict get $corner vdd] \
        [dict get $corner res] [dict get $corner cap]
} -result {ss 85 1.8 high high}

test models-corner-unknown {an unknown corner fails and lists the known ones} -body {
    ossamux::models::corner ss_warm
} -returnCodes error -match glob -result {unknown corner 'ss_warm', known: tt, ss_hot,*}

test models-corner-kind {an unknown corner kind fails} -body {
    ossamux::models::corners locks
} -returnCodes error -match glob -result {corner kind must be*}

test models-locked-match-limits {the locked corners carry the process, temperature and passives of the specification} -body {
    set handle [open [file join $root signoff ossamux.limits.toml] r]
    set text [read $handle]
    close $handle
    set broken {}
    foreach block [lrange [split [regsub -all {\[\[corner\]\]} $text \x01] \x01] 1 end] {
        set block [lindex [split [regsub -all {\[\[spec\]\]} $block \x01] \x01] 0]
        set found [dict create res nom cap nom]
        foreach line [split $block \n] {
            if {[regexp {^\s*(\w+)\s*=\s*"?([^"]*)"?\s*$} $line -> key value]} {
                dict set found $key $value
            }
        }
        set ours [ossamux::models::corner [dict get $found name]]
        foreach key {process temp vdd res cap} {
            if {[dict get $ours $key] != [dict get $found $key]} {
                lappend broken "[dict get $found name] $key: [dict get $ours $key] against [dict get $found $key]"
            }
        }
    }
    set broken
} -result {}

# ----------------------------------------------------------------------------
# Model lines
# ----------------------------------------------------------------------------

test models-lines-tt {tt is one .lib line of section tt} -body {
    ossamux::models::lines tt
} -result [list ".lib $library tt"]

test models-lines-ss-hot {ss_hot adds the high resistor and capacitor files after section ss} -body {
    ossamux::models::lines ss_hot
} -result [list ".lib $library ss" ".include $params/parameters_res_high.spice" \
    ".include $params/parameters_cap_high.spice"]

test models-lines-ff-hot {ff_hot adds the low files after section ff} -body {
    ossamux::models::lines ff_hot
} -result [list ".lib $library ff" ".include $params/parameters_res_low.spice" \
    ".include $params/parameters_cap_low.spice"]

test models-lines-mismatch {mismatch is section ss_mm, never a .param} -body {
    ossamux::models::lines ss_cold -variation mismatch
} -result [list ".lib $library ss_mm" ".include $params/parameters_res_high.spice" \
    ".include $params/parameters_cap_high.spice"]

test models-lines-global {global variation is section mc} -body {
    ossamux::models::lines tt -variation global
} -result [list ".lib $library mc"]

test models-lines-global-ss {global variation at ss fails, since section mc holds tt devices} -body {
    ossamux::models::lines ss_hot -variation global
} -returnCodes error -match glob -result {global variation (section mc) holds tt devices*}

test models-lines-no-switch {no corner or variation writes a .param of the switches} -body {
    set found {}
    foreach corner [ossamux::models::corners] {
        foreach variation {none mismatch global} {
            if {[catch {ossamux::models::lines $corner -variation $variation} lines]} {
                continue
            }
            foreach line $lines {
                if {[regexp -nocase {mc_mm_switch|mc_pr_switch|^\s*\.param} $line]} {
                    lappend found "$corner $variation: $line"
                }
            }
        }
    }
    set found
} -result {}

test models-lines-sections-exist {every corner and variation names a section of the kit's library} -body {
    set sections [ossamux::models::sections $library]
    set missing {}
    foreach corner [ossamux::models::corners] {
        foreach variation {none mismatch} {
            set line [lindex [ossamux::models::lines $corner -variation $variation] 0]
            if {[lindex $line 2] ni $sections} {
                lappend missing $line
            }
        }
    }
    set missing
} -result {}

test models-lines-variation {an unknown variation fails} -body {
    ossamux::models::lines tt -variation both
} -returnCodes error -match glob -result {variation must be one of none, mismatch, global, not 'both'}

test models-lines-option {an unknown option fails} -body {
    ossamux::models::lines tt -corner ss
} -returnCodes error -match glob -result {unknown option '-corner'*}

# ----------------------------------------------------------------------------
# Missing sections, files and kits
# ----------------------------------------------------------------------------

test models-missing-section {a section the library lacks stops the loader, naming it and the file} -body {
    ossamux::models::lines tt -variation mismatch -library $one_section
} -returnCodes error -result "section 'tt_mm' is not defined in $one_section"

test models-present-section {the same library serves the section it has} -body {
    ossamux::models::lines tt -library $one_section
} -result [list ".lib $one_section tt"]

test models-sections-case {sections are found whatever their case} -body {
    ossamux::models::sections [write upper.lib.spice "* two sections\n.LIB TT\n.ENDL TT\n.lib ss_mm\n.endl ss_mm\n"]
} -result {tt ss_mm}

test models-missing-library {a library file that cannot be read fails, naming it} -body {
    ossamux::models::lines tt -library [file join $scratch absent.lib.spice]
} -returnCodes error -result "model library [file join $scratch absent.lib.spice] cannot be read"

test models-nokit {the made-up kit name nokit fails, naming the file and the kit} -body {
    ossamux::models::lines tt -kit nokit
} -returnCodes error -result "model library [file join $::env(PDK_ROOT) nokit libs.tech combined sky130.lib.spice] cannot be read (kit 'nokit')"

test models-pdk-root-unset {an unset PDK_ROOT fails} -body {
    with_pdk_root {} {ossamux::models::lines tt}
} -returnCodes error -result {PDK_ROOT is not set}

test models-pdk-root-wrong {a PDK_ROOT without the kit fails} -body {
    with_pdk_root $scratch {ossamux::models::library}
} -returnCodes error -match glob -result "model library $scratch/sky130A/*cannot be read*"

test models-missing-parameter-file {a corner whose parameter file is missing fails, naming it} -body {
    set folder [file join $scratch kit]
    file mkdir [file join $folder continuous]
    set path [file join $folder sky130.lib.spice]
    set handle [open $path w]
    puts $handle "* plain ss only\n.lib ss\n.endl ss"
    close $handle
    ossamux::models::lines ss_hot -library $path
} -returnCodes error -result "parameter file [file join $scratch kit continuous parameters_res_high.spice] cannot be read"

cleanupTests
