# ----------------------------------------------------------------------------
# all.tcl    Runs every tcltest file and counts the results
# ----------------------------------------------------------------------------
#
# A test named in tests/misses.txt is a known miss: its failure is printed
# but does not fail the run. A listed miss that passes fails the run, so that
# the list is kept true.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

set misses {}
set handle [open [file join $here misses.txt] r]
foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line ne "" && [string index $line 0] ne "#"} {
        lappend misses [lindex $line 0]
    }
}
close $handle

set passed 0
set failed 0
set missed {}
set found {}
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec tclsh $file -verbose {pass fail skip} 2>@1} output]
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            dict set names $name pass
        } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
            dict set names $name fail
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> name]} {
            dict set names $name skip
        }
    }
    if {[dict size $names] == 0} {
        puts "[file tail $file]: no test ran"
        puts $output
        incr failed
        continue
    }
    dict for {name result} $names {
        lappend found $name
        set listed [expr {$name in $misses}]
        if {$result eq "pass" && !$listed} {
            incr passed
        } elseif {$result eq "pass"} {
            puts "[file tail $file]: $name passes but is listed in tests/misses.txt"
            incr failed
        } elseif {$listed} {
            lappend missed $name
        } else {
            puts "[file tail $file]: $name [expr {$result eq "skip" ? "SKIPPED" : "FAILED"}]"
            incr failed
        }
    }
    if {$status && ![regexp {FAILED} $output]} {
        puts "[file tail $file]: exited with an error"
        puts $output
        incr failed
    }
    if {[regexp {FAILED} $output]} {
        foreach line [split $output \n] {
            if {[string match "*FAILED*" $line] || [string match "---- *" $line]} {
                puts "  $line"
            }
        }
    }
}

foreach name $misses {
    if {$name ni $found} {
        puts "tests/misses.txt names $name, which no test file holds"
        incr failed
    }
}
foreach name $missed {
    puts "listed miss: $name"
}
puts "unit: $passed passed, $failed failed, [llength $missed] listed misses"
exit [expr {$failed > 0}]
