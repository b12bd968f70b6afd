# ----------------------------------------------------------------------------
# models.tcl    Corner table and model lines of the kit
# ----------------------------------------------------------------------------

namespace eval ::ossamux::models {
    namespace export corners corner library sections lines

    variable default_kit  sky130A
    variable supply       1.8

    # name          process  temp  res   cap   kind
    variable table {
        tt              tt       27    nom   nom   locked
        ss_hot          ss       85    high  high  locked
        ss_cold         ss       27    high  high  locked
        ff_hot          ff       85    low   low   locked
        ss_cold_low     ss       27    low   low   crossing
        ff_hot_high     ff       85    high  high  crossing
        sf              sf       27    nom   nom   crossing
        fs              fs       27    nom   nom   crossing
    }

    variable variations {none mismatch global}

    # sections already read, by library path
    variable known [dict create]
}

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# Corner names, all or of one kind (locked or crossing)
proc ::ossamux::models::corners {{kind ""}} {
    variable table
    if {$kind ni {"" locked crossing}} {
        return -code error "corner kind must be locked or crossing, not '$kind'"
    }
    set names {}
    foreach {name process temp res cap type} $table {
        if {$kind eq "" || $kind eq $type} {
            lappend names $name
        }
    }
    return $names
}

proc ::ossamux::models::corner {name} {
    variable table
    variable supply
    foreach {corner process temp res cap type} $table {
        if {$corner eq $name} {
            return [dict create process $process temp $temp vdd $supply \
                res $res cap $cap kind $type]
        }
    }
    return -code error "unknown corner '$name', known: [join [corners] {, }]"
}

# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

proc ::ossamux::models::library {{kit ""}} {
    variable default_kit
    if {$kit eq ""} {
        set kit $default_kit
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        return -code error "model library $path cannot be read (kit '$kit')"
    }
    return $path
}

# Sections that a library file defines
proc ::ossamux::models::sections {path} {
    variable known
    set path [file normalize $path]
    if {[dict exists $known $path]} {
        return [dict get $known $path]
    }
    if {![file readable $path]} {
        return -code error "model library $path cannot be read"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> section]} {
            lappend found [string tolower $section]
        }
    }
    dict set known $path $found
    return $found
}

# ----------------------------------------------------------------------------
# Model lines of one deck
# ----------------------------------------------------------------------------

# The transistor section goes on the one .lib line, and the corner's
# resistor and capacitor files follow it, because the kit has no section
# that pairs ss or ff transistors with high or low passives. Mismatch and
# global variation are chosen only by section: a .param of the switches
# next to a plain section is reset by that section's own .param lines.
proc ::ossamux::models::lines {name args} {
    variable variations
    set options [dict create -variation none -kit "" -library ""]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            return -code error "unknown option '$key', known: [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    set variation [dict get $options -variation]
    if {$variation ni $variations} {
        return -code error "variation must be one of [join $variations {, }], not '$variation'"
    }
    set corner [corner $name]
    set path [dict get $options -library]
    if {$path eq ""} {
        set path [library [dict get $options -kit]]
    }
    set process [dict get $corner process]

    switch -- $variation {
        none     { set section $process }
        mismatch { set section ${process}_mm }
        global {
            if {$process ne "tt" || [dict get $corner res] ne "nom" || [dict get $corner cap] ne "nom"} {
                return -code error "global variation (section mc) holds tt devices and nominal passives only, not corner '$name'"
            }
            set section mc
        }
    }
    if {$section ni [sections $path]} {
        return -code error "section '$section' is not defined in $path"
    }

    set lines [list ".lib [file normalize $path] $section"]
    set folder [file join [file dirname [file normalize $path]] continuous]
    foreach part {res cap} {
        set level [dict get $corner $part]
        if {$level eq "nom"} {
            continue
        }
        set file [file join $folder parameters_${part}_$level.spice]
        if {![file readable $file]} {
            return -code error "parameter file $file cannot be read"
        }
        lappend lines ".include $file"
    }
    return $lines
}

package provide ossamux::models 0.1
