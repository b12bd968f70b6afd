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
    set card ""
    set command ""
    foreach line [lrange $lines 1 end] {
        incr number
        set trimmed [string trim $line]

        # '*#' lines, which ngspice runs as control commands
        if {[string range $trimmed 0 1] eq "*#"} {
            set fault [Command [Uncommented [string range $trimmed 2 end] 1] ""]
            if {$fault ne ""} {
                return -code error "$source:$number: $fault"
            }
        }

        # comments
        set plain [Uncommented $trimmed $inside]
        if {$plain eq "" || [string index $plain 0] in {* # $}} {
            if {$inside} {
                lappend control $line
            } else {
                lappend body $line
            }
            continue
        }

        set word ""
        if {[string index $plain 0] ne "+"} {
            regexp {^\S+} $plain word
            set word [string tolower $word]
        }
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

        # A continuation line belongs to the card above it, across comments.
        # The deck writer moves the control block to the end, so a body line
        # after .endc continues the card before .control, and one with no
        # card above it would continue a line of the writer.
        if {$word eq ""} {
            set above [expr {$inside ? $command : $card}]
            if {$above eq ""} {
                return -code error "$source:$number: a continuation line needs a line\
                    of the bench above it: '$plain'"
            }
        } elseif {$inside} {
            set command $word
        } else {
            set card $word
        }
        if {$inside} {
            set fault [Command $plain $command]
            lappend control $line
        } else {
            set fault [Card $plain $card]
            lappend body $line
        }
        if {$fault ne ""} {
            return -code error "$source:$number: $fault"
        }
    }
    if {$inside} {
        return -code error "$source: .control without .endc"
    }
    return [dict create title $title body $body control $control]
}

# Line without its end-of-line comment. ngspice ends a netlist line at ';',
# '//' or a '$' after a blank. In the control block a '$' must be followed
# by a blank as well, because '$name' gives the value of a variable there.
proc ::ossamux::deck::Uncommented {line inside} {
    if {$inside} {
        set pattern {;|//|\s\$(?=\s|$)}
    } else {
        set pattern {;|//|\s\$}
    }
    if {[regexp -indices $pattern $line where]} {
        set line [string range $line 0 [lindex $where 0]-1]
    }
    return [string trim $line]
}

# Fault of one netlist line (card is the word of the line it continues), or ""
proc ::ossamux::deck::Card {line card} {
    set rest $line
    if {[string index $line 0] eq "+"} {
        set rest [string range $line 1 end]
    } elseif {[regexp {^(\.lib|\.temp)} $card]} {
        return "a bench must not carry '$card', the deck writer sets it"
    } elseif {[string match .inc* $card]} {
        # an included file would escape every check of this parser
        return "a bench must not carry '$card', the deck writer includes the netlists"
    }

    # ngspice takes any card name that starts with .param or .opt
    if {[regexp -nocase {mc_mm_switch|mc_pr_switch} $line]
            || ([string match .param* $card] && [Sets $rest vdd])} {
        return "a bench must not set the supply or the variation switches: '$line'"
    }
    if {[string match .opt* $card]} {
        return [Option $line $rest]
    }
    return ""
}

# Fault of one control line (card is the command of the line it continues), or ""
proc ::ossamux::deck::Command {line card} {
    set rest $line
    if {[string index $line 0] eq "+"} {
        set rest [string range $line 1 end]
    } else {
        regexp {^(\S*)(.*)$} $line -> card rest
        set card [string tolower $card]
        if {$card in {setseed reset quit exit}} {
            return "the control block must not use '$card', the deck writer does"
        }

        # a sourced file and an alias would escape every check of this parser
        if {$card in {source alias}} {
            return "the control block must not use '$card', which hides commands from the deck writer"
        }
        if {$card eq "echo" && [regexp {^\s*"?@sample\M} $rest]} {
            return "the control block must not echo '@sample', the deck writer marks the samples"
        }
    }

    if {[regexp -nocase {mc_mm_switch|mc_pr_switch} $line]
            || ($card eq "alterparam" && [Sets $rest vdd])} {
        return "a bench must not set the supply or the variation switches: '$line'"
    }
    if {$card in {option options set}} {
        return [Option $line $rest]
    }
    return ""
}

# Whether text assigns name, as in "name=1" or "a=1, name = 2"
proc ::ossamux::deck::Sets {text name} {
    return [regexp -nocase "(^|\[\\s,\])$name\\s*=(?!=)" $text]
}

# Fault of option assignments that the kit, the corner or the deck writer
# own. tnom is refused with temp, because the option moves the nominal
# temperature of every kit model that does not give its own.
proc ::ossamux::deck::Option {line text} {
    foreach {name reason} {
        temp       {the corner sets the temperature}
        tnom       {the kit sets the nominal temperature}
        scale      {the kit sets the scale}
        seed       {the deck writer seeds each sample}
        rndseed    {the deck writer seeds each sample}
        ngbehavior {the runner sets the compatibility mode}
    } {
        if {[Sets $text $name]} {
            return "a bench must not set $name, $reason: '$line'"
        }
    }
    if {[regexp -nocase {(^|[\s,])num_threads\s*=\s*([^\s,]*)} $text -> _ count]
            && $count ne "1"} {
        return "a bench must not set num_threads to '$count', every run uses one thread: '$line'"
    }
    return ""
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
