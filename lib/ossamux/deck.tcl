# ----------------------------------------------------------------------------
# deck.tcl    ngspice decks around a bench and netlists
# ----------------------------------------------------------------------------

package require ossamux::models

namespace eval ::ossamux::deck {
    namespace export bench text
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

# Title, body and control lines of a plain bench deck. The corner, the
# models and the supply come from the deck writer, so a bench that sets
# its own is refused rather than silently overridden.
proc ::ossamux::deck::bench {path} {
    if {![file readable $path]} {
        return -code error "bench $path cannot be read"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [parse $text $path]
}

proc ::ossamux::deck::parse {text {source bench}} {
    set lines [split [string trimright $text \n] \n]
    set title [string trim [lindex $lines 0]]
    if {$title eq "" || [string index $title 0] eq "."} {
        return -code error "$source: the first line must be a title, not '$title'"
    }

    set body {}
    set control {}
    set inside 0
    set blocks 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set word [string tolower [lindex [string trim $line] 0]]
        if {$word eq ".end"} {
            break
        }
        if {$word eq ".control"} {
            if {$inside || $blocks} {
                return -code error "$source:$number: only one control block is allowed"
            }
            set inside 1
            incr blocks
            continue
        }
        if {$word eq ".endc"} {
            if {!$inside} {
                return -code error "$source:$number: .endc without .control"
            }
            set inside 0
            continue
        }
        if {$inside} {
            lappend control $line
            continue
        }
        if {$word in {.lib .temp}} {
            return -code error "$source:$number: a bench must not carry '$word', the deck writer sets it"
        }
        if {[string index [string trim $line] 0] ne "*"
                && [regexp -nocase {mc_mm_switch|mc_pr_switch|^\s*\.param\s+vdd\s*=} $line]} {
            return -code error "$source:$number: a bench must not set the supply or the variation switches: '[string trim $line]'"
        }
        lappend body $line
    }
    if {$inside} {
        return -code error "$source: .control without .endc"
    }
    foreach line $control {
        set word [string tolower [lindex [string trim $line] 0]]
        if {$word in {setseed reset quit exit}} {
            return -code error "$source: the control block must not use '$word', the deck writer does"
        }
    }
    return [dict create title $title body $body control $control]
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Deck text. With seeds, each sample draws its mismatch after setseed and
# reset, which parses the deck again, so seed k gives the same draws in
# any worker and in any order.
proc ::ossamux::deck::text {bench args} {
    set options [dict create -corner tt -variation none -netlists {} -seeds {} \
        -title "" -kit "" -library ""]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            return -code error "unknown option '$key', known: [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    set name [dict get $options -corner]
    set variation [dict get $options -variation]
    set seeds [dict get $options -seeds]
    if {[llength $seeds] > 0 && $variation eq "none"} {
        return -code error "seeds need mismatch or global variation"
    }
    if {[llength $seeds] == 0 && $variation ne "none"} {
        return -code error "$variation variation needs seeds"
    }
    foreach seed $seeds {
        if {![string is integer -strict $seed] || $seed < 1} {
            return -code error "seed '$seed' is not a whole number above 0"
        }
    }

    set corner [ossamux::models::corner $name]
    set models [ossamux::models::lines $name -variation $variation \
        -kit [dict get $options -kit] -library [dict get $options -library]]
    set title [dict get $options -title]
    if {$title eq ""} {
        set title [string trimleft [dict get $bench title] "* "]
    }

    set lines [list "* $title, $name"]
    lappend lines {*}$models
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    foreach path [dict get $options -netlists] {
        if {![file readable $path]} {
            return -code error "netlist $path cannot be read"
        }
        lappend lines ".include [file normalize $path]"
    }
    lappend lines "" {*}[dict get $bench body] ""

    set steps [dict get $bench control]
    if {[llength $steps] == 0} {
        set steps [list run]
    }
    lappend lines ".control" "set num_threads=1"
    if {[llength $seeds] == 0} {
        lappend lines {*}$steps
    } else {
        foreach seed $seeds {
            lappend lines "echo @sample $seed" "setseed $seed" "reset" {*}$steps
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

package provide ossamux::deck 0.1
