# ----------------------------------------------------------------------------
# bench.tcl    Plain bench decks run through the loader
# ----------------------------------------------------------------------------

package require ossamux::deck
package require ossamux::ngspice

namespace eval ::ossamux::bench {
    namespace export run values compare
}

# Runs one bench at each corner on the given netlists, one job a corner,
# and returns corner -> figure -> values for the figures asked for, each
# value that the bench printed under the name in order, and the log.
proc ::ossamux::bench::run {path args} {
    set options [dict create -corners tt -netlists {} -figures {} -folder "" -workers 0]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            return -code error "unknown option '$key', known: [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    set corners [dict get $options -corners]
    set figures [dict get $options -figures]
    set folder [dict get $options -folder]
    if {[llength $corners] == 0} {
        return -code error "no corner given"
    }
    if {[llength $figures] == 0} {
        return -code error "no figure asked for"
    }
    if {[llength [dict get $options -netlists]] == 0} {
        return -code error "no netlist given"
    }
    if {$folder eq ""} {
        return -code error "no run folder given"
    }

    set bench [ossamux::deck::bench $path]
    set name [file rootname [file tail $path]]
    set jobs {}
    foreach corner $corners {
        lappend jobs ${name}_$corner [ossamux::deck::text $bench -corner $corner \
            -netlists [dict get $options -netlists]]
    }
    file mkdir $folder
    set results [ossamux::ngspice::run $folder $jobs -workers [dict get $options -workers]]

    set values [dict create]
    foreach corner $corners {
        set result [dict get $results ${name}_$corner]
        if {[catch {ossamux::ngspice::figures $result $figures} found]} {
            return -code error "$name at $corner: $found (see [dict get $result log])"
        }
        dict set values $corner $found
        dict set values $corner log [dict get $result log]
    }
    return $values
}

# One number for each name from a corner's figures as run returns them. A
# figure that is missing, printed twice or not a finite number fails.
proc ::ossamux::bench::values {found names} {
    set values [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            return -code error "figure $name is missing"
        }
        set printed [dict get $found $name]
        if {[llength $printed] != 1} {
            return -code error "figure $name is printed [llength $printed] times"
        }
        set value [lindex $printed 0]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            return -code error "figure $name is not a number: '$value'"
        }
        dict set values $name $value
    }
    return $values
}

# Measured figure against a hand value, as their ratio. Both must be
# numbers, the hand value not 0 and the tolerance between 0 and 1.
proc ::ossamux::bench::compare {measured expected tolerance} {
    foreach {name value} [list measured $measured hand $expected tolerance $tolerance] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            return -code error "$name '$value' is not a number"
        }
    }
    if {$expected == 0} {
        return -code error "the hand value is 0"
    }
    if {$tolerance <= 0 || $tolerance >= 1} {
        return -code error "tolerance $tolerance must lie between 0 and 1"
    }
    set ratio [expr {double($measured) / $expected}]
    set verdict [expr {abs($ratio - 1.0) <= $tolerance ? "pass" : "FAIL"}]
    return [dict create ratio $ratio verdict $verdict]
}

package provide ossamux::bench 0.1
