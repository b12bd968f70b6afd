# ----------------------------------------------------------------------------
# skew.tcl    Phase skew of the gate driver in ngspice
# ----------------------------------------------------------------------------

package require ossamux::deck
package require ossamux::ngspice

namespace eval ::ossamux::skew {
    namespace export deck simulate measures waveform crossing worst verdict \
        figures names from_waveform

    # Stimulus (s, V)
    variable supply    1.8
    variable edge      200e-12
    variable rise_at   1e-9
    variable fall_at   6e-9
    variable stop      11e-9
    variable input     0.9
    variable sample    1e-12

    # name     sel   en    en_b
    variable edges {
        rising   rise  rise  fall
        falling  fall  fall  rise
    }
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc ::ossamux::skew::Level {share} {
    variable supply
    return [format %.4g [expr {$share * $supply}]]
}

# Bench of stimulus and devices with the first control step, shared by
# the driver and channel decks; the deck writer adds the title's corner,
# the models, .temp, the netlists and the control block's frame
proc ::ossamux::skew::Opening {title devices} {
    variable supply
    variable edge
    variable rise_at
    variable fall_at
    variable stop
    variable input
    variable sample

    set body [list "vdd    vdd  0  $supply" "vss    vss  0  0"]
    lappend body [format "vsel   sel  0  pwl(0 0 %g 0 %g %g %g %g %g 0)" \
        $rise_at [expr {$rise_at + $edge}] $supply $fall_at $supply [expr {$fall_at + $edge}]]
    lappend body "vin    in   0  $input"
    lappend body "cout   out  0  1p"
    lappend body {*}$devices
    lappend body ".tran $sample $stop 0 5p"
    return [dict create title $title body $body control [list run]]
}

# Adds the control steps, writes the deck through the deck writer and
# returns its path
proc ::ossamux::skew::Close {bench steps corner netlists path} {
    dict lappend bench control {*}$steps
    set text [ossamux::deck::text $bench -corner $corner -netlists $netlists]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Deck styles: meas prints edge times, wave writes wave.txt
proc ::ossamux::skew::deck {corner driver load folder style} {
    if {$style ni {meas wave}} {
        return -code error "deck style must be meas or wave, not '$style'"
    }
    set bench [Opening "phase skew, [file tail $driver]" \
        {"xdriver sel en en_b vdd vss gate_driver" "xswitch in out en en_b vdd vss tg_switch"}]
    set lines {}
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
    return [Close $bench $lines $corner [list $driver $load] [file join $folder $style.sp]]
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# Batch run in worker_0 under the deck's folder, where wrdata writes too.
# Returns the runner's figures of the log.
proc ::ossamux::skew::simulate {deck} {
    if {![file readable $deck]} {
        return -code error "deck $deck cannot be read"
    }
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    set name [file rootname [file tail $deck]]
    set result [ossamux::ngspice::run [file dirname $deck] [list $name $text] -workers 1]
    return [dict get $result $name]
}

# Measures by name from the runner's figures, each printed once
proc ::ossamux::skew::measures {result names} {
    set values [dict create]
    dict for {name found} [ossamux::ngspice::figures $result $names] {
        if {[llength $found] != 1} {
            return -code error "measure $name is printed [llength $found] times"
        }
        dict set values $name [lindex $found 0]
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

# ----------------------------------------------------------------------------
# Gates of the switch devices in the extracted channel
# ----------------------------------------------------------------------------

# Phase and sense of each gate group. The main nfet shares en with the pfet
# dummy, and the main pfet shares en_b with the nfet dummy.
namespace eval ::ossamux::skew {
    # group    phase
    variable groups {
        main_n   en
        dummy_n  en_b
        main_p   en_b
        dummy_p  en
    }
}

# Net of a node of a flat extracted netlist, where the pieces of a net
# are named NET__suffix
proc ::ossamux::skew::Net {node} {
    regsub {__.*$} $node {} net
    return $net
}

# Gate nodes of each group, from the subcircuit of a flat extracted netlist
proc ::ossamux::skew::gate_groups {path cell} {
    variable groups
    if {![file readable $path]} {
        return -code error "netlist $path cannot be read"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text

    set found [dict create]
    foreach {group phase} $groups {
        dict set found $group {}
    }
    set inside 0
    set seen 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            set seen 1
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp -nocase {^x} $line]} {
            continue
        }
        if {[llength $line] < 6} {
            return -code error "$path: device line '$line' has too few fields"
        }
        lassign $line name drain gate source body model
        switch -glob -- $model {
            *nfet_01v8 { set type n }
            *pfet_01v8 { set type p }
            default    { continue }
        }
        set ends [lsort [list [Net $drain] [Net $source]]]
        set phase [Net $gate]
        if {$ends eq {in out}} {
            set group main_$type
        } elseif {$ends eq {out out} && $phase in {en en_b}} {
            set group dummy_$type
        } else {
            continue
        }
        if {[dict get $groups $group] ne $phase} {
            return -code error "$path: $name is a $group device with its gate on $phase"
        }
        dict lappend found $group $gate
    }
    if {!$seen} {
        return -code error "$path holds no subcircuit $cell"
    }
    dict for {group gates} $found {
        if {[llength $gates] == 0} {
            return -code error "$path: no $group device found"
        }
    }
    return $found
}

# Least, greatest and mean of a list of numbers
proc ::ossamux::skew::spread {values} {
    if {[llength $values] == 0} {
        return -code error "no values to summarise"
    }
    set least {}
    set greatest {}
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            return -code error "'$value' is not a number"
        }
        if {$least eq "" || $value < $least} {
            set least $value
        }
        if {$greatest eq "" || $value > $greatest} {
            set greatest $value
        }
        set sum [expr {$sum + $value}]
    }
    return [list $least $greatest [expr {$sum / [llength $values]}]]
}

# ----------------------------------------------------------------------------
# Channel deck and figures
# ----------------------------------------------------------------------------

proc ::ossamux::skew::Measure {group index edge} {
    return [string tolower "g_${group}_${index}_$edge"]
}

# Deck of the extracted channel. Style meas measures the 50 % crossing at
# every gate, style wave writes sel and the first gate of each group.
proc ::ossamux::skew::channel_deck {corner netlist gates folder {style meas}} {
    variable edges
    variable groups

    if {$style ni {meas wave}} {
        return -code error "deck style must be meas or wave, not '$style'"
    }
    set bench [Opening "channel gate skew, [file tail $netlist]" \
        {"xchannel in out sel vdd vss mux_channel"}]
    set lines {}
    set middle [Level 0.5]
    if {$style eq "wave"} {
        set vectors [list v(sel)]
        foreach {group phase} $groups {
            lappend vectors v(xchannel.[lindex [dict get $gates $group] 0])
        }
        lappend lines "linearize [join $vectors]"
        lappend lines "set wr_singlescale"
        lappend lines "set wr_vecnames"
        lappend lines "wrdata wave.txt [join $vectors]"
    } else {
        foreach {name sel en en_b} $edges {
            lappend lines "meas tran sel_$name when v(sel)=$middle $sel=1"
            set direction [dict create en $en en_b $en_b]
            foreach {group phase} $groups {
                set index 0
                foreach gate [dict get $gates $group] {
                    lappend lines "meas tran [Measure $group $index $name] when v(xchannel.$gate)=$middle [dict get $direction $phase]=1"
                    incr index
                }
            }
        }
    }
    return [Close $bench $lines $corner [list $netlist] [file join $folder channel_$style.sp]]
}

proc ::ossamux::skew::channel_names {gates} {
    variable edges
    variable groups
    set names {}
    foreach {name sel en en_b} $edges {
        lappend names sel_$name
        foreach {group phase} $groups {
            for {set index 0} {$index < [llength [dict get $gates $group]]} {incr index} {
                lappend names [Measure $group $index $name]
            }
        }
    }
    return $names
}

# For each edge: each group's least, greatest and mean delay in ps, and the
# skews of main nfet against main pfet and of each main device against its
# dummy, from the group means. Positive means the first named comes later.
proc ::ossamux::skew::channel_figures {values gates} {
    variable edges
    variable groups
    set result [dict create]
    foreach {name sel en en_b} $edges {
        set start [dict get $values sel_$name]
        foreach {group phase} $groups {
            set delays {}
            for {set index 0} {$index < [llength [dict get $gates $group]]} {incr index} {
                lappend delays [expr {([dict get $values [Measure $group $index $name]] - $start) * 1e12}]
            }
            dict set result $name $group [spread $delays]
        }
        set mean [dict create]
        foreach {group phase} $groups {
            dict set mean $group [lindex [dict get $result $name $group] 2]
        }
        dict set result $name nfet_pfet_ps [expr {[dict get $mean main_n] - [dict get $mean main_p]}]
        dict set result $name nfet_dummy_ps [expr {[dict get $mean main_n] - [dict get $mean dummy_n]}]
        dict set result $name pfet_dummy_ps [expr {[dict get $mean main_p] - [dict get $mean dummy_p]}]
    }
    return $result
}

# Delay of the first gate of each group, from a channel waveform
proc ::ossamux::skew::channel_from_waveform {path gates} {
    variable edges
    variable groups
    set columns [waveform $path]
    set times [dict get $columns time]
    set middle [Level 0.5]
    set result [dict create]
    foreach {name sel en en_b} $edges {
        if {![dict exists $columns v(sel)]} {
            return -code error "waveform $path has no column v(sel)"
        }
        set start [crossing $times [dict get $columns v(sel)] $middle $sel]
        set direction [dict create en $en en_b $en_b]
        foreach {group phase} $groups {
            set column v(xchannel.[lindex [dict get $gates $group] 0])
            if {![dict exists $columns $column]} {
                return -code error "waveform $path has no column $column"
            }
            set found [crossing $times [dict get $columns $column] $middle [dict get $direction $phase] $start]
            dict set result $name $group [expr {($found - $start) * 1e12}]
        }
    }
    return $result
}
