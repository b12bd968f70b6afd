# ----------------------------------------------------------------------------
# skew.tcl    Phase skew of the gate driver in ngspice
# ----------------------------------------------------------------------------

namespace eval ::ossamux::skew {
    namespace export deck simulate measures waveform crossing worst verdict \
        figures names from_waveform

    # name      process  temp  extra parameter files
    variable corners {
        tt       tt       27    {}
        ss_cold  ss       27    {parameters_res_high.spice parameters_cap_high.spice}
    }

    # Stimulus (s, V)
    variable supply    1.8
    variable edge      200e-12
    variable rise_at   1e-9
    variable fall_at   6e-9
    variable stop      11e-9
    variable input     0.9
    variable sample    1e-12
    variable seconds   600

    # name     sel   en    en_b
    variable edges {
        rising   rise  rise  fall
        falling  fall  fall  rise
    }
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc ::ossamux::skew::Corner {name} {
    variable corners
    foreach {corner process temp extras} $corners {
        if {$corner eq $name} {
            return [list $process $temp $extras]
        }
    }
    set known {}
    foreach {corner process temp extras} $corners {
        lappend known $corner
    }
    return -code error "unknown corner '$name', known: [join $known {, }]"
}

proc ::ossamux::skew::Level {share} {
    variable supply
    return [format %.4g [expr {$share * $supply}]]
}

# Deck styles: meas prints edge times, wave writes wave.txt
proc ::ossamux::skew::deck {corner driver load folder style} {
    variable supply
    variable edge
    variable rise_at
    variable fall_at
    variable stop
    variable input
    variable sample

    lassign [Corner $corner] process temp extras
    foreach path [list $driver $load] {
        if {![file readable $path]} {
            return -code error "netlist $path cannot be read"
        }
    }
    if {$style ni {meas wave}} {
        return -code error "deck style must be meas or wave, not '$style'"
    }
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set models [file join $pdk sky130A libs.tech combined]

    set lines [list "* phase skew, $corner, [file tail $driver]"]
    lappend lines ".lib [file join $models sky130.lib.spice] $process"
    foreach extra $extras {
        lappend lines ".include [file join $models continuous $extra]"
    }
    lappend lines ".include [file normalize $driver]"
    lappend lines ".include [file normalize $load]"
    lappend lines ".temp $temp"
    lappend lines ""
    lappend lines "vdd    vdd  0  $supply"
    lappend lines "vss    vss  0  0"
    lappend lines [format "vsel   sel  0  pwl(0 0 %g 0 %g %g %g %g %g 0)" \
        $rise_at [expr {$rise_at + $edge}] $supply $fall_at $supply [expr {$fall_at + $edge}]]
    lappend lines "vin    in   0  $input"
    lappend lines "cout   out  0  1p"
    lappend lines "xdriver sel en en_b vdd vss gate_driver"
    lappend lines "xswitch in out en en_b vdd vss tg_switch"
    lappend lines ".tran $sample $stop 0 5p"
    lappend lines ""
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "run"
    if {$style eq "meas"} {
        variable edges
        foreach {name sel en en_b} $edges {
            lappend lines "meas tran sel_$name when v(sel)=[Level 0.5] $sel=1"
            foreach net {en en_b} direction [list $en $en_b] {
                foreach share {0.1 0.5 0.9} {
                    set tag [expr {int($share * 100)}]
                    lappend lines "meas tran ${net}_${name}_$tag when v($net)=[Level $share] $direction=1"
                }
            }
        }
    } else {
        lappend lines "linearize v(sel) v(en) v(en_b)"
        lappend lines "set wr_singlescale"
        lappend lines "set wr_vecnames"
        lappend lines "wrdata wave.txt v(sel) v(en) v(en_b)"
    }
    lappend lines ".endc"
    lappend lines ".end"

    file mkdir $folder
    set path [file join $folder $style.sp]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# Batch run in the deck's folder
proc ::ossamux::skew::simulate {deck} {
    variable seconds
    set folder [file dirname $deck]
    set log [file join $folder [file rootname [file tail $deck]].log]
    set here [pwd]
    cd $folder
    set status [catch {exec timeout $seconds ngspice -b [file tail $deck] > $log 2>@1} message]
    cd $here
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$status} {
        return -code error "ngspice failed on $deck ($message), see $log"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            return -code error "ngspice reported '[string trim $line]' on $deck, see $log"
        }
    }
    return $text
}

# Printed measures by name
proc ::ossamux::skew::measures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set found $name $value
        }
    }
    set values [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            return -code error "measure $name is missing"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value]} {
            return -code error "measure $name is not a number: '$value'"
        }
        dict set values $name $value
    }
    return $values
}

# wrdata columns by name
proc ::ossamux::skew::waveform {path} {
    if {![file readable $path]} {
        return -code error "waveform $path cannot be read"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        return -code error "waveform $path holds no samples"
    }
    set names [lindex $lines 0]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names]} {
            return -code error "$path:$number: [llength $line] values under [llength $names] names"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                return -code error "$path:$number: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# ----------------------------------------------------------------------------
# Crossings and judgement
# ----------------------------------------------------------------------------

# First crossing after a time
proc ::ossamux::skew::crossing {times values level direction {after 0}} {
    if {$direction ni {rise fall}} {
        return -code error "direction must be rise or fall, not '$direction'"
    }
    if {[llength $times] != [llength $values]} {
        return -code error "[llength $times] times against [llength $values] values"
    }
    if {[llength $times] < 2} {
        return -code error "too few samples to find a crossing"
    }
    foreach list [list $times $values] {
        foreach value $list {
            if {![string is double -strict $value]} {
                return -code error "'$value' is not a number"
            }
        }
    }
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    for {set k 1} {$k < [llength $times]} {incr k} {
        set t1 [lindex $times $k]
        if {$t1 <= $after} {
            continue
        }
        set t0 [lindex $times [expr {$k - 1}]]
        set v0 [expr {$sign * ([lindex $values [expr {$k - 1}]] - $level)}]
        set v1 [expr {$sign * ([lindex $values $k] - $level)}]
        if {$v0 < 0 && $v1 >= 0} {
            return [expr {$t0 + ($t1 - $t0) * (-$v0) / ($v1 - $v0)}]
        }
    }
    return -code error "no $direction crossing of $level after $after"
}

# Signed value of the greatest magnitude
proc ::ossamux::skew::worst {values} {
    if {[llength $values] == 0} {
        return -code error "no values to pick from"
    }
    set pick {}
    foreach value $values {
        if {![string is double -strict $value]} {
            return -code error "'$value' is not a number"
        }
        if {$pick eq "" || abs($value) > abs($pick)} {
            set pick $value
        }
    }
    return $pick
}

# Broken rules, one line each. At turn-off (falling sel) en must not come
# after en_b, on top of the limit.
proc ::ossamux::skew::verdict {skews limit} {
    if {[dict size $skews] == 0} {
        return -code error "no skews to judge"
    }
    set broken {}
    dict for {edge skew} $skews {
        if {![string is double -strict $skew]} {
            return -code error "skew of the $edge edge is not a number: '$skew'"
        }
        if {abs($skew) > $limit} {
            lappend broken [format "%s sel: |%.1f| ps over %g ps" $edge $skew $limit]
        }
        if {$edge eq "falling" && $skew > 0} {
            lappend broken [format "falling sel: en %.1f ps after en_b" $skew]
        }
    }
    return $broken
}

# ----------------------------------------------------------------------------
# Figures of one corner
# ----------------------------------------------------------------------------

# Delays, skews and edges in ps
proc ::ossamux::skew::figures {values} {
    variable edges
    set result [dict create]
    foreach {name sel en en_b} $edges {
        set start [dict get $values sel_$name]
        foreach net {en en_b} {
            set middle [dict get $values ${net}_${name}_50]
            dict set result $name ${net}_ps [expr {($middle - $start) * 1e12}]
            dict set result $name ${net}_edge_ps [expr {abs([dict get $values ${net}_${name}_90] - [dict get $values ${net}_${name}_10]) * 1e12}]
        }
        dict set result $name skew_ps [expr {([dict get $values en_${name}_50] - [dict get $values en_b_${name}_50]) * 1e12}]
    }
    return $result
}

# Measure names
proc ::ossamux::skew::names {} {
    variable edges
    set names {}
    foreach {name sel en en_b} $edges {
        lappend names sel_$name
        foreach net {en en_b} {
            foreach tag {10 50 90} {
                lappend names ${net}_${name}_$tag
            }
        }
    }
    return $names
}

# Delays and skews from a waveform
proc ::ossamux::skew::from_waveform {path} {
    variable edges
    set columns [waveform $path]
    foreach name {time v(sel) v(en) v(en_b)} {
        if {![dict exists $columns $name]} {
            return -code error "waveform $path has no column $name"
        }
    }
    set times [dict get $columns time]
    set middle [Level 0.5]
    set result [dict create]
    foreach {name sel en en_b} $edges {
        set start [crossing $times [dict get $columns v(sel)] $middle $sel]
        set en_time [crossing $times [dict get $columns v(en)] $middle $en $start]
        set en_b_time [crossing $times [dict get $columns v(en_b)] $middle $en_b $start]
        dict set result $name en_ps [expr {($en_time - $start) * 1e12}]
        dict set result $name en_b_ps [expr {($en_b_time - $start) * 1e12}]
        dict set result $name skew_ps [expr {($en_time - $en_b_time) * 1e12}]
    }
    return $result
}

package provide ossamux::skew 0.1
