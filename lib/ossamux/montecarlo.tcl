# ----------------------------------------------------------------------------
# montecarlo.tcl    Fixed-seed mismatch and global-variation runs
# ----------------------------------------------------------------------------

package require ossamux::deck
package require ossamux::ngspice

namespace eval ::ossamux::montecarlo {
    namespace export shares collect run mean sigma summary
}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

proc ::ossamux::montecarlo::Numbers {values least} {
    if {[llength $values] < $least} {
        return -code error "[llength $values] values, at least $least needed"
    }
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            return -code error "'$value' is not a finite number"
        }
    }
}

proc ::ossamux::montecarlo::mean {values} {
    Numbers $values 1
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Sample standard deviation, with n - 1
proc ::ossamux::montecarlo::sigma {values} {
    Numbers $values 2
    set middle [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $middle) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

proc ::ossamux::montecarlo::summary {values} {
    Numbers $values 2
    set sorted [lsort -real $values]
    return [dict create count [llength $values] mean [mean $values] \
        sigma [sigma $values] least [lindex $sorted 0] greatest [lindex $sorted end]]
}

# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------

# Consecutive seeds from first, split into at most `workers` shares whose
# sizes differ by one at most
proc ::ossamux::montecarlo::shares {first count workers} {
    foreach {name value} [list first $first count $count workers $workers] {
        if {![string is integer -strict $value] || $value < 1} {
            return -code error "$name must be a whole number above 0, not '$value'"
        }
    }
    set workers [expr {min($workers, $count)}]
    set shares {}
    set seed $first
    for {set k 0} {$k < $workers} {incr k} {
        set size [expr {$count / $workers + ($k < $count % $workers ? 1 : 0)}]
        set share {}
        for {set j 0} {$j < $size} {incr j} {
            lappend share $seed
            incr seed
        }
        lappend shares $share
    }
    return $shares
}

# ----------------------------------------------------------------------------
# Collection
# ----------------------------------------------------------------------------

# Figures of every seed from the runner's results, share_k holding the
# seeds of part k. Every seed must run once and in order, and every figure
# must be printed exactly once in every sample.
proc ::ossamux::montecarlo::collect {parts results figures} {
    set table [dict create]
    set index 0
    foreach part $parts {
        if {![dict exists $results share_$index]} {
            return -code error "share_$index has no result"
        }
        set result [dict get $results share_$index]
        set log [expr {[dict exists $result log] ? [dict get $result log] : "share_$index"}]
        if {[dict size [dict get $result figures]] > 0} {
            return -code error "$log: figures printed outside a sample: [dict keys [dict get $result figures]]"
        }
        if {[dict get $result order] ne $part} {
            return -code error "$log: samples [dict get $result order] ran, [join $part { }] expected"
        }
        foreach seed $part {
            set found [dict get $result samples $seed]
            foreach name $figures {
                if {![dict exists $found $name]} {
                    return -code error "$log: figure $name is missing in sample $seed"
                }
                set values [dict get $found $name]
                if {[llength $values] != 1} {
                    return -code error "$log: figure $name is printed [llength $values] times in sample $seed"
                }
                dict set table $seed $name [lindex $values 0]
            }
        }
        incr index
    }
    return $table
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# Runs `samples` seeds of a bench, one deck for each worker, and returns
# the figures of every seed, their summary and the CSV written beside them.
# Each figure must be printed exactly once in every sample.
proc ::ossamux::montecarlo::run {args} {
    set options [dict create -bench "" -netlists {} -corner tt -variation mismatch \
        -samples 40 -first 1 -seeds {} -figures {} -folder "" -workers 0 -kit "" -library ""]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            return -code error "unknown option '$key', known: [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    foreach key {-bench -folder -figures} {
        if {[dict get $options $key] eq ""} {
            return -code error "option $key is needed"
        }
    }
    if {[dict get $options -variation] eq "none"} {
        return -code error "a Monte Carlo run needs mismatch or global variation"
    }
    set workers [dict get $options -workers]
    if {$workers == 0} {
        set workers [ossamux::ngspice::workers]
    }

    # explicit seeds run as one share, in the order given
    set seeds [dict get $options -seeds]
    if {[llength $seeds] > 0} {
        if {[llength [lsort -unique $seeds]] != [llength $seeds]} {
            return -code error "seeds are given twice: $seeds"
        }
        set parts [list $seeds]
    } else {
        set parts [shares [dict get $options -first] [dict get $options -samples] $workers]
    }

    set bench [ossamux::deck::bench [dict get $options -bench]]
    set jobs {}
    set index 0
    foreach part $parts {
        lappend jobs share_$index [ossamux::deck::text $bench \
            -corner [dict get $options -corner] -variation [dict get $options -variation] \
            -netlists [dict get $options -netlists] -seeds $part \
            -kit [dict get $options -kit] -library [dict get $options -library]]
        incr index
    }
    # a run that fails must not leave the samples of an earlier run behind
    set folder [dict get $options -folder]
    set csv [file join $folder samples.csv]
    file delete $csv $csv.partial
    set results [ossamux::ngspice::run $folder $jobs -workers $workers]

    set figures [dict get $options -figures]
    set table [collect $parts $results $figures]

    set order [lsort -integer [dict keys $table]]
    set handle [open $csv.partial w]
    puts $handle [join [concat seed $figures] ,]
    foreach seed $order {
        set row [list $seed]
        foreach name $figures {
            lappend row [dict get $table $seed $name]
        }
        puts $handle [join $row ,]
    }
    close $handle
    file rename -force $csv.partial $csv

    set statistics [dict create]
    if {[llength $order] >= 2} {
        foreach name $figures {
            set values {}
            foreach seed $order {
                lappend values [dict get $table $seed $name]
            }
            dict set statistics $name [summary $values]
        }
    }
    return [dict create samples $table summary $statistics csv $csv]
}

package provide ossamux::montecarlo 0.1
