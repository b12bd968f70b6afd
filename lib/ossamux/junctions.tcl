# ----------------------------------------------------------------------------
# junctions.tcl    Junctions that the extracted netlist leaves out
# ----------------------------------------------------------------------------

namespace eval ::ossamux::junctions {
    namespace export restore net
}

# Net of a piece of an extracted net (out__label4xt13 is out)
proc ::ossamux::junctions::net {node} {
    return [regsub {__.*$} $node {}]
}

# Writes a copy of an extracted netlist in which every kit fet whose drain
# and source lie on one net, and which carries as=0 and ps=0, takes the
# drain's ad and pd as its as and ps too. Magic gives such a device only one
# share of its diffusion. Returns the number of lines changed.
proc ::ossamux::junctions::restore {from to} {
    if {![file isfile $from] || ![file readable $from]} {
        return -code error "netlist $from cannot be read"
    }
    if {![file isdirectory [file dirname $to]]} {
        return -code error "folder [file dirname $to] of $to is not there"
    }
    set handle [open $from r]
    set lines [split [read $handle] \n]
    close $handle

    set changed 0
    set devices 0
    set out {}
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "+"} {
            return -code error "$from:$number: continuation lines are not read"
        }
        if {![regexp -nocase {^x\S*\s.*sky130_fd_pr__[np]fet} $line]} {
            lappend out $line
            continue
        }
        incr devices
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 6} {
            return -code error "$from:$number: device line has too few fields"
        }
        set values [dict create]
        foreach field [lrange $fields 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $field -> key value]} {
                return -code error "$from:$number: '$field' is not a parameter"
            }
            dict set values $key $value
        }
        foreach key {ad as pd ps} {
            if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
                return -code error "$from:$number: no number for $key"
            }
        }
        lassign $fields - drain - source
        if {[net $drain] eq [net $source] && [dict get $values as] == 0 && [dict get $values ps] == 0} {
            regsub {\sas=\S+} $line " as=[dict get $values ad]" line
            regsub {\sps=\S+} $line " ps=[dict get $values pd]" line
            incr changed
        }
        lappend out $line
    }
    if {$devices == 0} {
        return -code error "$from holds no kit fet"
    }
    set handle [open $to w]
    puts -nonewline $handle [join $out \n]
    close $handle
    return $changed
}

package provide ossamux::junctions 0.1
