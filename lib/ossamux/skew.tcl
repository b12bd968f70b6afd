# ----------------------------------------------------------------------------
# skew.tcl    Phase skew and body trail of the gate driver
# ----------------------------------------------------------------------------

package require ossamux::deck
package require ossamux::ngspice
package require ossamux::junctions

namespace eval ::ossamux::skew {
    namespace export deck simulate wave_file measures waveform crossing worst \
        verdict trail_verdict least_trail figures names phases ports from_waveform \
        gate_groups spread channel_deck channel_names channel_figures \
        channel_from_waveform

    # Stimulus (s, V)
    variable supply    1.8
    variable edge      200e-12
    variable rise_at   1e-9
    variable fall_at   6e-9
    variable stop      11e-9
    variable input     0.9
    variable sample    1e-12

    # Driver and the switch it loads, by the ports of both
    variable driver_cell   gate_driver
    variable driver_ports  {sel en en_b ben ben_b vdd vss}
    variable switch_cell   tg_switch
    variable switch_ports  {in out en en_b ben ben_b vdd vss}
    variable channel_ports {in out sel vdd vss}

    # Views of the driver, each run under its own name
    variable views {schematic extracted}

    # name     sel
    variable edges {
        rising   rise
        falling  fall
    }

    # body     gate phase it trails
    variable bodies {
        ben      en
        ben_b    en_b
    }
}

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

# Ports of a subcircuit as its .subckt line gives them
proc ::ossamux::skew::ports {path cell} {
    if {![file readable $path]} {
        return -code error "netlist $path cannot be read"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt"
                && [string equal -nocase [lindex $line 1] $cell]} {
            set found {}
            foreach word [lrange $line 2 end] {
                if {[string match *=* $word] || [string equal -nocase $word params:]} {
                    break
                }
                lappend found $word
            }
            return $found
        }
    }
    return -code error "$path holds no subcircuit $cell"
}

# The bench connects by position, so the order must match too
proc ::ossamux::skew::Expect {path cell expected} {
    set found [ports $path $cell]
    if {$found ne $expected} {
        return -code error "$path: $cell has ports {$found}, the bench expects {$expected}"
    }
}

# Driver outputs
proc ::ossamux::skew::phases {} {
    variable driver_ports
    return [lmap port $driver_ports {
        if {$port in {sel vdd vss}} continue
        set port
    }]
}

# Phases named _b move against sel
proc ::ossamux::skew::Sense {phase sel} {
    if {[string match *_b $phase]} {
        return [expr {$sel eq "rise" ? "fall" : "rise"}]
    }
    return $sel
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc ::ossamux::skew::Level {share} {
    variable supply
    return [format %.4g [expr {$share * $supply}]]
}

# Bench of stimulus and devices with the first control step. The deck
# writer adds the corner, the models, .temp and the netlists.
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

    # KLU runs an rc-extracted channel about twice as fast as the default
    # sparse solver, with crossings within 0.01 ps. Every view uses it, so
    # that the views differ in their netlists alone.
    lappend body ".options klu"
    lappend body ".tran $sample $stop 0 5p"
    return [dict create title $title body $body control [list run]]
}

proc ::ossamux::skew::Close {bench steps corner netlists path} {
    dict lappend bench control {*}$steps
    set text [ossamux::deck::text $bench -corner $corner -netlists $netlists]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc ::ossamux::skew::Wave {name vectors} {
    return [list "linearize [join $vectors]" "set wr_singlescale" "set wr_vecnames" \
        "wrdata $name.txt [join $vectors]"]
}

# Deck of a view of the driver and its load, written as
# FOLDER/VIEW_CORNER_STYLE.sp. Style meas prints the crossings, style wave
# writes the waveforms.
proc ::ossamux::skew::deck {corner view driver load folder style} {
    variable driver_cell
    variable driver_ports
    variable switch_cell
    variable switch_ports
    variable views
    variable edges
    if {$view ni $views} {
        return -code error "view must be [join $views { or }], not '$view'"
    }
    if {$style ni {meas wave}} {
        return -code error "deck style must be meas or wave, not '$style'"
    }
    set phases [phases]
    Expect $driver $driver_cell $driver_ports
    Expect $load $switch_cell $switch_ports

    set name ${view}_${corner}_$style
    set bench [Opening "phase skew, $driver_cell $view" [list \
        "xdriver $driver_ports $driver_cell" \
        "xswitch $switch_ports $switch_cell"]]
    set lines {}
    if {$style eq "meas"} {
        foreach {edge sel} $edges {
            lappend lines "meas tran sel_$edge when v(sel)=[Level 0.5] $sel=1"
            foreach phase $phases {
                foreach share {0.1 0.5 0.9} {
                    set tag [expr {int($share * 100)}]
                    lappend lines "meas tran ${phase}_${edge}_$tag when v($phase)=[Level $share] [Sense $phase $sel]=1"
                }
            }
        }
    } else {
        set lines [Wave $name [lmap net [list sel {*}$phases] {string cat v( $net )}]]
    }
    return [Close $bench $lines $corner [list $driver $load] [file join $folder $name.sp]]
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# One batch in FOLDER, each deck a job named after its file. Returns the
# runner's figures of each job.
proc ::ossamux::skew::simulate {folder decks {workers 0}} {
    set jobs {}
    foreach deck $decks {
        if {![file readable $deck]} {
            return -code error "deck $deck cannot be read"
        }
        set handle [open $deck r]
        lappend jobs [file rootname [file tail $deck]] [read $handle]
        close $handle
    }
    return [ossamux::ngspice::run $folder $jobs -workers $workers]
}

# wrdata writes into the worker's folder, beside the log
proc ::ossamux::skew::wave_file {result name} {
    return [file join [file dirname [dict get $result log]] $name.txt]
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

# Broken trails of one corner's figures, one line each. Every body phase
# must cross after its gate phase at both edges, so a tie fails too.
proc ::ossamux::skew::trail_verdict {figures} {
    variable edges
    variable bodies
    set broken {}
    foreach {edge sel} $edges {
        foreach {body gate} $bodies {
            if {![dict exists $figures $edge ${body}_trail_ps]} {
                return -code error "no $body trail at the $edge edge"
            }
            set trail [dict get $figures $edge ${body}_trail_ps]
            if {![string is double -strict $trail]} {
                return -code error "$body trail at the $edge edge is not a number: '$trail'"
            }
            if {$trail <= 0} {
                lappend broken [format "%s sel: %s trails %s by %.1f ps, not above 0" \
                    $edge $body $gate $trail]
            }
        }
    }
    return $broken
}

# Label and value of the least trail
proc ::ossamux::skew::least_trail {trails} {
    if {[dict size $trails] == 0} {
        return -code error "no trails to pick from"
    }
    set pick {}
    dict for {label trail} $trails {
        if {![string is double -strict $trail]} {
            return -code error "trail of $label is not a number: '$trail'"
        }
        if {$pick eq "" || $trail < [lindex $pick 1]} {
            set pick [list $label $trail]
        }
    }
    return $pick
}

# ----------------------------------------------------------------------------
# Figures of one corner
# ----------------------------------------------------------------------------

proc ::ossamux::skew::Value {values name} {
    if {![dict exists $values $name]} {
        return -code error "measure $name is missing"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        return -code error "measure $name is not a number: '$value'"
    }
    return $value
}

# Delays, skews, 10-90 % edges and body trails in ps
proc ::ossamux::skew::figures {values} {
    variable edges
    variable bodies
    set phases [phases]
    set result [dict create]
    foreach {edge sel} $edges {
        set start [Value $values sel_$edge]
        set middle [dict create]
        foreach phase $phases {
            dict set middle $phase [Value $values ${phase}_${edge}_50]
            set first [Value $values ${phase}_${edge}_10]
            set last [Value $values ${phase}_${edge}_90]
            dict set result $edge ${phase}_ps [expr {([dict get $middle $phase] - $start) * 1e12}]
            dict set result $edge ${phase}_edge_ps [expr {abs($last - $first) * 1e12}]
        }
        dict set result $edge skew_ps \
            [expr {([dict get $middle en] - [dict get $middle en_b]) * 1e12}]
        foreach {body gate} $bodies {
            dict set result $edge ${body}_trail_ps \
                [expr {([dict get $middle $body] - [dict get $middle $gate]) * 1e12}]
        }
    }
    return $result
}

# Measure names
proc ::ossamux::skew::names {} {
    variable edges
    set names {}
    foreach {edge sel} $edges {
        lappend names sel_$edge
        foreach phase [phases] {
            foreach tag {10 50 90} {
                lappend names ${phase}_${edge}_$tag
            }
        }
    }
    return $names
}

# Delays, skews and trails from a waveform
proc ::ossamux::skew::from_waveform {path} {
    variable edges
    variable bodies
    set phases [phases]
    set columns [waveform $path]
    foreach name [list time v(sel) {*}[lmap phase $phases {string cat v( $phase )}]] {
        if {![dict exists $columns $name]} {
            return -code error "waveform $path has no column $name"
        }
    }
    set times [dict get $columns time]
    set middle [Level 0.5]
    set result [dict create]
    foreach {edge sel} $edges {
        set start [crossing $times [dict get $columns v(sel)] $middle $sel]
        set found [dict create]
        foreach phase $phases {
            dict set found $phase [crossing $times [dict get $columns v($phase)] $middle \
                [Sense $phase $sel] $start]
            dict set result $edge ${phase}_ps [expr {([dict get $found $phase] - $start) * 1e12}]
        }
        dict set result $edge skew_ps [expr {([dict get $found en] - [dict get $found en_b]) * 1e12}]
        foreach {body gate} $bodies {
            dict set result $edge ${body}_trail_ps \
                [expr {([dict get $found $body] - [dict get $found $gate]) * 1e12}]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Gates of the switch devices in the extracted channel
# ----------------------------------------------------------------------------

# Phase of each gate group. The main nfet shares en with the pfet dummy, and
# the main pfet shares en_b with the nfet dummy. Body switches are grouped by
# their gate phase alone, because the extracted names of the body nets are
# not fixed.
namespace eval ::ossamux::skew {
    # group        phase
    variable groups {
        main_n       en
        dummy_n      en_b
        main_p       en_b
        dummy_p      en
        body_ben     ben
        body_ben_b   ben_b
    }

    # body     body group    main group it trails
    variable gate_trails {
        ben      body_ben      main_n
        ben_b    body_ben_b    main_p
    }
}

# Net of a node of a flat extracted netlist, where the pieces of a net
# are named NET__suffix
proc ::ossamux::skew::Net {node} {
    return [ossamux::junctions::net $node]
}

# Gate nodes of each group, from the subcircuit of a flat extracted netlist.
# Every line of the subcircuit must be a comment, a resistor, a capacitor or
# a device of the kit, so that a hierarchical or garbled netlist fails.
proc ::ossamux::skew::gate_groups {path cell} {
    variable groups
    variable bodies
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
        set line [string trim $line]
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            set seen 1
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }

        # parasitics
        switch -- [string index $first 0] {
            r - c {
                if {[llength $words] < 4} {
                    return -code error "$path: element line '$line' has too few fields"
                }
                continue
            }
            x {}
            default {
                return -code error "$path: line '$line' is no device, resistor or capacitor"
            }
        }

        # device: nodes, then the model, then the parameters
        set nodes {}
        foreach word $words {
            if {[string match *=* $word]} {
                break
            }
            lappend nodes $word
        }
        if {[llength $nodes] < 4} {
            return -code error "$path: device line '$line' has too few fields"
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 1 end-1]
        if {![string match -nocase sky130_fd_pr__* $model]} {
            return -code error "$path: '$line' is no device of the kit, and the channel must be flat"
        }
        switch -glob -- [string tolower $model] {
            *nfet_01v8 { set type n }
            *pfet_01v8 { set type p }
            default    { continue }
        }
        if {[llength $nodes] != 4} {
            return -code error "$path: transistor line '$line' has [llength $nodes] nodes, not 4"
        }
        lassign $nodes drain gate source
        set name [lindex $words 0]

        # group by the nets of the ends and the gate
        set ends [lsort [list [Net $drain] [Net $source]]]
        set phase [Net $gate]
        if {[dict exists $bodies $phase]} {
            if {[lindex $ends 0] in {in out} && [lindex $ends 1] in {in out}} {
                return -code error "$path: $name is gated by $phase, but both its ends are on in or out"
            }
            set group body_$phase
        } elseif {$ends eq {in out}} {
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

# Group, index and node of every gate, in group order
proc ::ossamux::skew::Gates {gates} {
    variable groups
    set found {}
    foreach {group phase} $groups {
        if {![dict exists $gates $group]} {
            return -code error "no gates of group $group"
        }
        set index 0
        foreach gate [dict get $gates $group] {
            lappend found $group $index $gate
            incr index
        }
    }
    return $found
}

# Deck of the extracted channel, written as FOLDER/CELL_CORNER_STYLE.sp.
# Style meas measures the 50 % crossing at every gate, style wave writes
# sel and every gate.
proc ::ossamux::skew::channel_deck {corner netlist cell gates folder {style meas}} {
    variable edges
    variable groups
    variable channel_ports

    if {$style ni {meas wave}} {
        return -code error "deck style must be meas or wave, not '$style'"
    }
    Expect $netlist $cell $channel_ports
    set name ${cell}_${corner}_$style
    set bench [Opening "channel gate skew, $cell" [list "xchannel $channel_ports $cell"]]
    set middle [Level 0.5]
    set lines {}
    if {$style eq "wave"} {
        set vectors [list v(sel)]
        foreach {group index gate} [Gates $gates] {
            lappend vectors v(xchannel.$gate)
        }
        set lines [Wave $name $vectors]
    } else {
        foreach {edge sel} $edges {
            lappend lines "meas tran sel_$edge when v(sel)=$middle $sel=1"
            foreach {group index gate} [Gates $gates] {
                set sense [Sense [dict get $groups $group] $sel]
                lappend lines "meas tran [Measure $group $index $edge] when v(xchannel.$gate)=$middle $sense=1"
            }
        }
    }
    return [Close $bench $lines $corner [list $netlist] [file join $folder $name.sp]]
}

proc ::ossamux::skew::channel_names {gates} {
    variable edges
    set names {}
    foreach {edge sel} $edges {
        lappend names sel_$edge
        foreach {group index gate} [Gates $gates] {
            lappend names [Measure $group $index $edge]
        }
    }
    return $names
}

# For each edge: each group's least, greatest and mean delay in ps, the
# skews of main nfet against main pfet and of each main device against its
# dummy from the group means, and each body trail from the latest gate of
# its main group to the earliest gate of its body group. Positive means the
# first named comes later.
proc ::ossamux::skew::channel_figures {values gates} {
    variable edges
    variable groups
    variable gate_trails
    set result [dict create]
    foreach {edge sel} $edges {
        set start [Value $values sel_$edge]
        set delays [dict create]
        foreach {group phase} $groups {
            dict set delays $group {}
        }
        foreach {group index gate} [Gates $gates] {
            dict lappend delays $group \
                [expr {([Value $values [Measure $group $index $edge]] - $start) * 1e12}]
        }
        set mean [dict create]
        foreach {group phase} $groups {
            dict set result $edge $group [spread [dict get $delays $group]]
            dict set mean $group [lindex [dict get $result $edge $group] 2]
        }
        dict set result $edge nfet_pfet_ps [expr {[dict get $mean main_n] - [dict get $mean main_p]}]
        dict set result $edge nfet_dummy_ps [expr {[dict get $mean main_n] - [dict get $mean dummy_n]}]
        dict set result $edge pfet_dummy_ps [expr {[dict get $mean main_p] - [dict get $mean dummy_p]}]
        foreach {body group main} $gate_trails {
            set earliest [lindex [dict get $result $edge $group] 0]
            set latest [lindex [dict get $result $edge $main] 1]
            dict set result $edge ${body}_trail_ps [expr {$earliest - $latest}]
        }
    }
    return $result
}

# The figures of channel_figures with every gate's crossing found in a
# channel waveform after the sel crossing of its edge
proc ::ossamux::skew::channel_from_waveform {path gates} {
    variable edges
    variable groups

    # ngspice writes the vector names in lower case
    set columns [dict create]
    dict for {name values} [waveform $path] {
        dict set columns [string tolower $name] $values
    }
    foreach name {time v(sel)} {
        if {![dict exists $columns $name]} {
            return -code error "waveform $path has no column $name"
        }
    }
    set times [dict get $columns time]
    set middle [Level 0.5]
    set values [dict create]
    foreach {edge sel} $edges {
        set start [crossing $times [dict get $columns v(sel)] $middle $sel]
        dict set values sel_$edge $start
        foreach {group index gate} [Gates $gates] {
            set column [string tolower v(xchannel.$gate)]
            if {![dict exists $columns $column]} {
                return -code error "waveform $path has no column $column"
            }
            dict set values [Measure $group $index $edge] [crossing $times \
                [dict get $columns $column] $middle [Sense [dict get $groups $group] $sel] $start]
        }
    }
    return [channel_figures $values $gates]
}

package provide ossamux::skew 0.1
