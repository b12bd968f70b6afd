# ----------------------------------------------------------------------------
# ngspice.tcl    Batch ngspice runs on every core
# ----------------------------------------------------------------------------

namespace eval ::ossamux::ngspice {
    namespace export workers run parse figures columns

    variable program ngspice

    # the kit's own start-up settings, written into each run folder
    variable init {
        set ngbehavior=hsa
        set ng_nomodcheck
    }

    # Lines that void a run. ngspice exits 0 after most of them. A singular
    # matrix that gmin stepping then solves is no fault. Failed source
    # stepping is one even when the transient op after it settles, because
    # such an operating point was found by none of the plain methods.
    variable faults {
        {^\s*error\M}
        {\merror:}
        {\mfatal\M}
        {^\s*\.?meas.*\mfailed}
        {\maborted\M}
        {timestep too small}
        {could not find a valid modelname}
        {unknown subckt}
        {no such vector}
        {no such command available}
        {checkvalid: vector .* is not available}
        {source stepping failed}
        {\m(dc|transient) solution failed}
        {operating point failed}
        {simulation interrupted due to error}
        {can't find device}
        {iteration limit reached}
        {non-convergence}
        {is not a valid \w+ instance line}
        {redefinition of \.subckt}
        {illegal continuation line}
    }

    # closing line of a batch run whose control block ran to its end
    variable ending {^Note: Simulation executed from \.control section\s*$}

    # fields that meas prints after a value
    variable fields {at from to with targ trig}

    variable state
}

# ----------------------------------------------------------------------------
# Workers
# ----------------------------------------------------------------------------

# One worker for each core unless OSSAMUX_WORKERS says otherwise
proc ::ossamux::ngspice::workers {} {
    if {[info exists ::env(OSSAMUX_WORKERS)] && $::env(OSSAMUX_WORKERS) ne ""} {
        set count $::env(OSSAMUX_WORKERS)
        if {![string is integer -strict $count] || $count < 1} {
            return -code error "OSSAMUX_WORKERS must be a whole number above 0, not '$count'"
        }
        return $count
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return -code error "the core count cannot be read from nproc"
    }
    return $count
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Runs each job (name and deck text) in batch. Worker k works in its own
# folder FOLDER/worker_k and takes the next job when its last one ends.
# Returns each job's figures, or fails naming every job that went wrong.
proc ::ossamux::ngspice::run {folder jobs args} {
    variable program
    variable init
    variable state

    set options [dict create -workers 0]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            return -code error "unknown option '$key', known: [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    if {[llength $jobs] == 0 || [llength $jobs] % 2} {
        return -code error "jobs must be pairs of a name and a deck"
    }
    set names {}
    foreach {name text} $jobs {
        if {![regexp {^[A-Za-z0-9_.-]+$} $name] || $name in $names} {
            return -code error "job name '$name' is not a plain file name or is given twice"
        }
        lappend names $name
    }
    if {[auto_execok $program] eq ""} {
        return -code error "$program is not on PATH"
    }
    set count [dict get $options -workers]
    if {$count == 0} {
        set count [workers]
    }
    if {![string is integer -strict $count] || $count < 1} {
        return -code error "worker count must be a whole number above 0, not '$count'"
    }
    set count [expr {min($count, [llength $names])}]

    set id [incr state(id)]
    set state($id,queue) $jobs
    set state($id,busy) 0
    set state($id,done) [dict create]
    for {set k 0} {$k < $count} {incr k} {
        set place [file join $folder worker_$k]
        file mkdir $place
        set handle [open [file join $place .spiceinit] w]
        puts $handle [string trim [regsub -all -line {^\s+} $init {}]]
        close $handle
        Next $id $place
    }
    while {$state($id,busy) > 0} {
        vwait [namespace current]::state($id,busy)
    }

    set results [dict create]
    set failures {}
    foreach name $names {
        lassign [dict get $state($id,done) $name] status log
        if {$status ne ""} {
            lappend failures "$name: ngspice $status, see $log"
            continue
        }
        set handle [open $log r]
        set text [read $handle]
        close $handle
        if {[catch {parse $text} parsed]} {
            lappend failures "$name: $parsed (see $log)"
            continue
        }
        dict set parsed log $log
        dict set results $name $parsed
    }
    array unset state $id,*
    if {[llength $failures] > 0} {
        return -code error [join $failures \n]
    }
    return $results
}

# Starts the next queued job in a worker's folder
proc ::ossamux::ngspice::Next {id place} {
    variable program
    variable state
    if {[llength $state($id,queue)] == 0} {
        return
    }
    set state($id,queue) [lassign $state($id,queue) name text]
    set deck [file join $place $name.sp]
    set log [file join $place $name.log]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle

    set here [pwd]
    cd $place
    set status [catch {open [list | $program -b $name.sp 2>@1] r} channel]
    cd $here
    if {$status} {
        dict set state($id,done) $name [list "did not start ($channel)" $log]
        Next $id $place
        return
    }
    incr state($id,busy)
    set state($id,$name) ""
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::Ended $id $place $name $log $channel]
}

# Keeps a run's output and, at its end, writes the log and starts the next
proc ::ossamux::ngspice::Ended {id place name log channel} {
    variable state
    append state($id,$name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set status "exited with an error ([string trim $message])"
    } else {
        set status ""
    }
    set handle [open $log w]
    puts -nonewline $handle $state($id,$name)
    close $handle
    unset state($id,$name)
    dict set state($id,done) $name [list $status $log]
    Next $id $place
    incr state($id,busy) -1
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# Figures of a log: lines "name = number" before the first sample marker,
# and those of each sample after its "@sample K" marker. The log must hold
# ngspice's closing line.
proc ::ossamux::ngspice::parse {text} {
    variable faults
    variable ending

    if {[string trim $text] eq ""} {
        return -code error "the log is empty"
    }
    set plain [dict create]
    set samples [dict create]
    set order {}
    set seed ""
    set ended 0
    set number 0
    set last 0
    foreach line [split $text \n] {
        incr number
        set shown [string trim $line]
        if {$shown ne ""} {
            set last $number
        }
        foreach pattern $faults {
            if {[regexp -nocase $pattern $line]} {
                return -code error "line $number: '$shown'"
            }
        }
        if {[regexp $ending $line]} {
            set ended 1
            continue
        }

        # sample markers
        if {[string match -nocase *@sample* $line]} {
            if {![regexp {^\s*@sample\s+(\S+)\s*$} $line -> seed]} {
                return -code error "line $number: sample marker not understood: '$shown'"
            }
            if {![string is integer -strict $seed]} {
                return -code error "line $number: sample marker '$seed' is not a whole number"
            }
            if {![regexp {^[1-9][0-9]*$} $seed]} {
                return -code error "line $number: sample marker '$seed' is not written as a\
                    whole number above 0: '$shown'"
            }
            if {[dict exists $samples $seed]} {
                return -code error "line $number: sample $seed is given twice"
            }
            dict set samples $seed [dict create]
            lappend order $seed
            continue
        }

        # figures
        if {![regexp {^\s*(\S+)\s*=\s*(\S*)(.*)$} $line -> name value rest]} {
            if {[regexp {^\s*[A-Za-z_]\w*\s+[A-Za-z_]\w*=} $line]} {
                return -code error "line $number: figure line not understood: '$shown'"
            }
            continue
        }
        if {[string first \" $line] >= 0} {
            return -code error "line $number: figure line holds quotes: '$shown'"
        }
        if {![regexp {^[A-Za-z_]\w*$} $name]} {
            return -code error "line $number: '$name' is no figure name: '$shown'"
        }
        if {![Number $value]} {
            return -code error "line $number: figure $name is not a finite number: '$value'"
        }
        set fields [Fields $rest]
        if {[llength $fields] == 1} {
            return -code error "line $number: figure $name is followed by '[lindex $fields 0]'"
        }
        foreach {key field} $fields {
            if {![Number $field]} {
                return -code error "line $number: figure $name has $key= '$field',\
                    not a finite number: '$shown'"
            }
        }
        if {$seed eq ""} {
            dict lappend plain $name $value
        } else {
            set values {}
            if {[dict exists $samples $seed $name]} {
                set values [dict get $samples $seed $name]
            }
            dict set samples $seed $name [lappend values $value]
        }
    }
    if {!$ended} {
        set shown [string trim [lindex [split $text \n] $last-1]]
        return -code error "line $last: the log ends before ngspice's closing line\
            'Note: Simulation executed from .control section': '$shown'"
    }
    return [dict create figures $plain samples $samples order $order]
}

# meas fields after a figure's value as pairs of key and value, or the
# rest alone where it holds anything else
proc ::ossamux::ngspice::Fields {rest} {
    variable fields
    set pairs {}
    set text [string trim $rest]
    while {$text ne ""} {
        if {![regexp {^([A-Za-z]+)=\s*(\S*)\s*(.*)$} $text -> key value text]
                || $key ni $fields} {
            return [list [string trim $rest]]
        }
        lappend pairs $key $value
    }
    return $pairs
}

# Tcl also takes 0x10 and 0b101, reads 010 as octal 8 and 1e999 as Inf, so
# only plain decimal numbers that stay finite pass
proc ::ossamux::ngspice::Number {value} {
    if {![regexp {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || [regexp {^[-+]?0[0-9]+$} $value]} {
        return 0
    }
    if {[catch {expr {double($value)}} number]} {
        return 0
    }
    return [expr {![regexp -nocase {inf|nan} $number]}]
}

# Values of the named figures; each must be present
proc ::ossamux::ngspice::figures {result names} {
    set found [dict get $result figures]
    set values [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            return -code error "figure $name is missing"
        }
        dict set values $name [dict get $found $name]
    }
    return $values
}

# Vectors written by wrdata, which puts the scale before each vector: a
# dict of the scale and each named vector
proc ::ossamux::ngspice::columns {path names} {
    if {![file isfile $path]} {
        return -code error "wrdata file $path was not written"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set width [expr {2 * [llength $names]}]
    set data [dict create scale {}]
    foreach name $names {
        dict set data $name {}
    }
    set number 0
    foreach line [split [string trim $text] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            return -code error "$path:$number: expected $width columns, got [llength $fields]"
        }
        foreach field $fields {
            if {![Number $field]} {
                return -code error "$path:$number: '$field' is not a finite number"
            }
        }
        set scale [lindex $fields 0]
        foreach index [lsearch -all $fields *] {
            if {$index % 2 == 0 && [lindex $fields $index] != $scale} {
                return -code error "$path:$number: the scale columns differ"
            }
        }
        dict lappend data scale $scale
        set index 1
        foreach name $names {
            dict lappend data $name [lindex $fields $index]
            incr index 2
        }
    }
    if {$number == 0 || [string trim $text] eq ""} {
        return -code error "wrdata file $path is empty"
    }
    return $data
}

package provide ossamux::ngspice 0.1
