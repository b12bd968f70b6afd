# ----------------------------------------------------------------------------
# charge.tcl    Hand charge balance of the pedestal
# ----------------------------------------------------------------------------

package require ossamux::models
package require ossamux::sizes
package require ossamux::netlist
package require ossamux::equations
package require ossamux::deck
package require ossamux::ngspice
package require ossamux::bench

namespace eval ::ossamux::charge {
    namespace export inputs gradings mim geometry hand sum copy bench simulated \
        verdict compare table run

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    variable corner   tt
    variable level    0.9
    variable channel  0
    variable channels 8
    # 0 takes OSSAMUX_WORKERS or one worker a core, as mc and bench do
    variable workers  0

    # A factor of 2 either way and a swapped sign lie outside this band.
    variable tolerance 0.4

    # Share by which each kind of hand part may be off. The half of a main
    # channel that goes to out holds only for a gate edge fast against the
    # channel's time constant. At mid-rail both dummies sit near threshold,
    # where the smooth charge law is least sure. The load share is that of
    # the equation check's load point.
    # kind       share
    variable spreads {
        share       0.5
        channel     0.25
        overlap     0.15
        junction    0.15
        load        0.05
    }

    # Pedestal timing of the committed benches, then a charge probe into
    # out once the pedestal has been read, s
    variable select_fall {2e-9 2.2e-9}
    variable before      2e-9
    variable settle      20e-9
    variable probe_start 24e-9
    variable probe_rise  0.05e-9
    variable probe_flat  0.95e-9
    variable probe_read  {23.9e-9 26.9e-9}
    variable stop        27e-9
    variable probe_fc    20

    # The bench moves by about 1 uV when its step is halved, so a copy's
    # pedestal is not read finer than this, mV
    variable resolution_mv 0.01

    # copy      dummies that switch   wells that step
    variable copies {
        built      {n p}                 {n p}
        ndummy     {n}                   {n p}
        nodummy    {}                    {n p}
        nbody      {}                    {n}
        nostep     {}                    {}
    }

    # compared term, hand terms it sums, simulated copy and the copy taken off
    variable terms {
        main       {main_n main_p}       nostep     ""
        nbody      {nbody}               nbody      nostep
        pbody      {pbody}               nodummy    nbody
        wells      {nbody pbody}         nodummy    nostep
        dummy_n    {dummy_n}             ndummy     nodummy
        dummy_p    {dummy_p}             built      ndummy
        dummies    {dummy_n dummy_p}     built      nodummy
    }

    variable labels {
        main_n     "main nfet"
        main_p     "main pfet"
        nbody      "nbody well step"
        pbody      "pbody well step"
        dummy_n    "nfet dummy"
        dummy_p    "pfet dummy"
        main       "main devices"
        wells      "well steps"
        dummies    "dummies"
    }

    variable omissions {
        "the split of each main channel between the pad side and out, taken as half"
        "overlap charge of the part of the gate swing while the channel still conducts, which returns partly to the pad"
        "the gate-edge junction as its own fit, taken as cedge less cov"
        "wells that move before the main gates are off (body_release_offset below 1)"
    }

    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable pair   {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+)}
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

proc ::ossamux::charge::inputs {sizes_path table_path} {
    set sizes [ossamux::sizes::load $sizes_path]
    set table [ossamux::equations::read_table $table_path]
    return [dict create sizes $sizes table $table]
}

proc ::ossamux::charge::Read {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error "$what $path cannot be read"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc ::ossamux::charge::Number {value} {
    variable number
    return [regexp $number $value]
}

# Grading and built-in potential of the area, side and gate-edge junctions
# of a kit device, from the model bin that holds one finger of width and
# length in um. A finger on a bin edge matches both bins, which must agree.
proc ::ossamux::charge::gradings {device width length {path ""}} {
    variable pair
    if {$path eq ""} {
        set path [file join [file dirname [ossamux::models::library]] continuous models_fet.spice]
    }
    set text [Read $path "model file"]
    set cell sky130_fd_pr__$device
    set starts [regexp -all -inline -indices -nocase -line "^\\.subckt\\s+$cell\\M" $text]
    if {[llength $starts] != 1} {
        return -code error "$path holds subckt $cell [llength $starts] times, not once"
    }
    set start [lindex $starts 0 0]
    if {![regexp -indices -nocase -line -start $start {^\.ends\M} $text ends]} {
        return -code error "$path: subckt $cell has no .ends"
    }

    # statements with their continuations joined
    set statements {}
    foreach line [split [string range $text $start [lindex $ends 0]] \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $statements] > 0} {
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } else {
            lappend statements $line
        }
    }

    set l [expr {$length * 1e-6}]
    set w [expr {$width * 1e-6}]
    set keys {area {mjs pbs} side {mjsws pbsws} gate {mjswgs pbswgs}}
    set found {}
    foreach statement $statements {
        if {![regexp -nocase {^\.model\s+(\S+)} $statement -> model]} {
            continue
        }
        set values [dict create]
        foreach {- name value} [regexp -all -inline $pair $statement] {
            dict set values [string tolower $name] $value
        }
        foreach name {lmin lmax wmin wmax} {
            if {![dict exists $values $name] || ![Number [dict get $values $name]]} {
                return -code error "$path: model $model has no number for $name"
            }
        }
        set slack 1e-9
        if {$l < [dict get $values lmin] * (1 - $slack) || $l > [dict get $values lmax] * (1 + $slack)
                || $w < [dict get $values wmin] * (1 - $slack) || $w > [dict get $values wmax] * (1 + $slack)} {
            continue
        }
        set row [dict create]
        dict for {part names} $keys {
            set pairs {}
            foreach name $names {
                if {![dict exists $values $name]} {
                    return -code error "$path: model $model has no $name"
                }
                if {![Number [dict get $values $name]]} {
                    return -code error "$path: model $model gives $name as '[dict get $values $name]', not a number"
                }
                lappend pairs [expr {double([dict get $values $name])}]
            }
            dict set row $part $pairs
        }
        lappend found $model $row
    }
    if {[llength $found] == 0} {
        return -code error "$path: no bin of $cell holds w $width um, l $length um"
    }
    set first [lindex $found 1]
    foreach {model row} $found {
        if {$row ne $first} {
            return -code error "$path: bins [join [dict keys $found] {, }] of $cell all hold\
                w $width um, l $length um, but their junctions differ"
        }
    }
    return $first
}

# Capacitance of the square cap_mim_m3_1 of side in um at a corner, in F,
# with the kit's area capacitance and edge growth. Each value is written
# as a nominal plus corner_factor times a shift, and corner_factor is 1 in
# every section of the kit.
proc ::ossamux::charge::mim {side corner {path ""}} {
    if {![Number $side] || $side <= 0} {
        return -code error "capacitor side '$side' is not a length above 0"
    }
    if {$path eq ""} {
        set level [dict get [ossamux::models::corner $corner] cap]
        set path [file join [file dirname [ossamux::models::library]] continuous \
            parameters_cap_$level.spice]
    }
    set text [Read $path "capacitor parameter file"]
    set value {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        set lines [regexp -all -inline -nocase -line "^\\.param\\s+$name\\s*=.*$" $text]
        if {[llength $lines] != 1} {
            return -code error "$path gives $name [llength $lines] times, not once"
        }
        if {![regexp -nocase "^\\.param\\s+$name\\s*=\\s*\\{\\s*($value)\\s*\\+\\s*corner_factor\\s*\\*\\s*($value)\\s*\\}" \
                [lindex $lines 0] -> base shift]} {
            return -code error "$path: cannot read $name from '[string trim [lindex $lines 0]]'"
        }
        set found($name) [expr {$base + $shift}]
    }
    if {$found(sw_cap_mim_ca) <= 0} {
        return -code error "$path: sw_cap_mim_ca $found(sw_cap_mim_ca) is not above 0"
    }
    return [expr {$found(sw_cap_mim_ca) * pow($side + 1e6 * $found(sw_cap_mim_dw), 2)}]
}

# ----------------------------------------------------------------------------
# Hand terms
# ----------------------------------------------------------------------------

# Rows of the bulk-switched switch for load and well_step, with the areas
# and perimeters that the device lines carry on out: the main fingers'
# source, both sides of the edge fingers and of the dummies
proc ::ossamux::charge::geometry {sizes} {
    set geometry [dict create]
    foreach type {n p} {
        dict for {group row} [ossamux::netlist::bulk_diffusion $sizes $type] {
            if {$group eq "main"} {
                set area [dict get $row as]
                set perimeter [dict get $row ps]
            } else {
                set area [expr {[dict get $row ad] + [dict get $row as]}]
                set perimeter [expr {[dict get $row pd] + [dict get $row ps]}]
            }
            dict set geometry $type $group [dict create count [dict get $row count] \
                width [dict get $row width] area $area perimeter $perimeter \
                sides [dict get $row sides]]
        }
    }
    return $geometry
}

# Hand parts in C, each as term, part, kind and value, with the capacitance
# on out after the edge. gradings holds the kit's junction law by type (n,
# p), and mim the capacitor in F.
proc ::ossamux::charge::hand {table sizes corner level gradings mim} {
    variable channels
    set l [dict get $sizes switch_l]
    set geometry [geometry $sizes]
    set parts {}

    # main devices, bodies on the input
    foreach {term device key} {main_n nfet_01v8 bulk_nfet_w main_p pfet_01v8 bulk_pfet_w} {
        set q [ossamux::equations::charge $table $corner $device $level [dict get $sizes $key] $l input]
        lappend parts [list $term "channel share" share [expr {[dict get $q channel] / 2.0}]]
        lappend parts [list $term "out-side overlap" overlap [expr {[dict get $q overlap] / 2.0}]]
    }

    # well steps through the out-side junctions
    foreach {term device type} {nbody nfet_01v8 n pbody pfet_01v8 p} {
        if {![dict exists $gradings $type]} {
            return -code error "no junction law for the $type wells"
        }
        set q [ossamux::equations::well_step $table $corner $device [dict get $geometry $type] \
            $level [dict get $gradings $type]]
        foreach {part label} {area area side side gate "gate edge"} {
            lappend parts [list $term $label junction [dict get $q $part]]
        }
    }

    # dummies turning on, bodies on the rails
    foreach {term device key} {dummy_n nfet_01v8 bulk_nfet_dummy_w dummy_p pfet_01v8 bulk_pfet_dummy_w} {
        set width [dict get $sizes $key]
        if {$width == 0} {
            lappend parts [list $term channel channel 0.0] [list $term overlaps overlap 0.0]
            continue
        }
        set q [ossamux::equations::charge $table $corner $device $level $width $l rail]
        lappend parts [list $term channel channel [expr {-[dict get $q channel]}]]
        lappend parts [list $term overlaps overlap [expr {-[dict get $q overlap]}]]
    }

    # capacitance on out: the capacitor and every channel off
    if {![Number $mim] || $mim <= 0} {
        return -code error "capacitor '$mim' is not a capacitance above 0"
    }
    set load [ossamux::equations::load $table $corner $geometry $l]
    return [dict create parts $parts mim $mim load $load channels $channels \
        capacitance [expr {$mim + $channels * $load}]]
}

# Value and uncertainty of the named hand terms, the spreads of their parts
# added in quadrature
proc ::ossamux::charge::sum {parts names} {
    variable spreads
    set value 0.0
    set squares 0.0
    set count 0
    foreach entry $parts {
        lassign $entry term part kind q
        if {$term ni $names} {
            continue
        }
        if {![dict exists $spreads $kind]} {
            return -code error "part '$part' of $term has no spread for kind '$kind'"
        }
        set value [expr {$value + $q}]
        set squares [expr {$squares + pow([dict get $spreads $kind] * $q, 2)}]
        incr count
    }
    if {$count == 0} {
        return -code error "no hand part belongs to [join $names {, }]"
    }
    return [list $value [expr {sqrt($squares)}]]
}

# ----------------------------------------------------------------------------
# Netlist copies
# ----------------------------------------------------------------------------

# First and last line of a subcircuit in a list of netlist lines
proc ::ossamux::charge::Block {lines cell} {
    set first [lsearch -all -regexp $lines "^\\.subckt\\s+$cell\\s"]
    if {[llength $first] != 1} {
        return -code error "the netlist holds subckt $cell [llength $first] times, not once"
    }
    set last [lsearch -start [lindex $first 0] -regexp $lines "^\\.ends\\s+$cell\\s*$"]
    if {$last < 0} {
        return -code error "subckt $cell has no .ends $cell"
    }
    return [list [lindex $first 0] $last]
}

# Index of the one line of a block whose first field is name
proc ::ossamux::charge::Line {block name cell} {
    set found [lsearch -all -regexp $block "^$name\\s"]
    if {[llength $found] != 1} {
        return -code error "subckt $cell holds $name [llength $found] times, not once"
    }
    return [lindex $found 0]
}

proc ::ossamux::charge::Field {line index value} {
    set fields [regexp -all -inline {\S+} $line]
    lset fields $index $value
    return [join $fields " "]
}

# Netlist text with channel 0 on a copy of its switch. Dummies left out of
# dummies have their gates on the rail that holds them on, so that out keeps
# their capacitance, and a like device on the old gate phase with source and
# drain on a source at the input level, so that the driver keeps its load.
# Wells left out of wells have their body switches held with the well on
# the input.
proc ::ossamux::charge::copy {text name dummies wells level} {
    variable channel
    foreach type [concat $dummies $wells] {
        if {$type ni {n p}} {
            return -code error "device type must be n or p, not '$type'"
        }
    }
    if {![regexp {^[a-z0-9_]+$} $name]} {
        return -code error "copy name '$name' is not a plain name"
    }
    if {![Number $level]} {
        return -code error "input level '$level' is not a number"
    }
    if {"n" in $dummies && "p" in $dummies && "n" in $wells && "p" in $wells} {
        return $text
    }
    set lines [split $text \n]

    # switch of channel 0
    lassign [Block $lines tg_switch] first last
    set switch [lrange $lines $first $last]
    set ports [lrange [regexp -all -inline {\S+} [lindex $switch 0]] 2 end]
    foreach port {vdd vss} {
        if {$port ni $ports} {
            return -code error "subckt tg_switch has no port $port"
        }
    }
    lset switch 0 ".subckt tg_switch_$name [join $ports { }]"
    lset switch end ".ends tg_switch_$name"

    set parked 0
    foreach type {n p} on {vdd vss} {
        if {$type in $dummies} {
            continue
        }
        set index [Line $switch x${type}_dummy tg_switch]
        set line [lindex $switch $index]
        set fields [regexp -all -inline {\S+} $line]
        set replica [lreplace $fields 0 3 x${type}_dummy_load park [lindex $fields 2] park]
        lset switch $index [Field $line 2 $on]
        set switch [linsert $switch end-1 [join $replica " "]]
        set parked 1
    }
    if {$parked} {
        set switch [linsert $switch end-1 "vpark park vss dc $level"]
    }
    foreach type {n p} tie {vdd vss} rail {vss vdd} {
        if {$type in $wells} {
            continue
        }
        foreach device [list x${type}_tie x${type}_rail] gate [list $tie $rail] {
            set index [Line $switch $device tg_switch]
            lset switch $index [Field [lindex $switch $index] 2 $gate]
        }
    }

    # channel that uses it
    lassign [Block $lines mux_channel] first last
    set cell [lrange $lines $first $last]
    lset cell 0 [regsub {^(\.subckt\s+)mux_channel\M} [lindex $cell 0] "\\1mux_channel_$name"]
    lset cell end ".ends mux_channel_$name"
    set found [lsearch -all -regexp $cell {\stg_switch\s*$}]
    if {[llength $found] != 1} {
        return -code error "subckt mux_channel calls tg_switch [llength $found] times, not once"
    }
    set index [lindex $found 0]
    lset cell $index [regsub {\stg_switch\s*$} [lindex $cell $index] " tg_switch_$name"]

    # channel 0 of mux8 on the copy
    lassign [Block $lines mux8] first last
    set found {}
    for {set index $first} {$index <= $last} {incr index} {
        if {[regexp "^xch$channel\\s.*\\smux_channel\\s*$" [lindex $lines $index]]} {
            lappend found $index
        }
    }
    if {[llength $found] != 1} {
        return -code error "subckt mux8 places xch$channel on mux_channel [llength $found] times, not once"
    }
    set index [lindex $found 0]
    lset lines $index [regsub {\smux_channel\s*$} [lindex $lines $index] " mux_channel_$name"]
    set lines [linsert $lines $first {*}$switch "" {*}$cell ""]
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

# Channel 0 deselected with every input at the level, the pedestal read as
# the pedestal benches read it, and then a known charge put into out to
# read the capacitance that turns the charge into the step
proc ::ossamux::charge::bench {level} {
    variable channel
    variable channels
    variable select_fall
    variable before
    variable settle
    variable probe_start
    variable probe_rise
    variable probe_flat
    variable probe_read
    variable stop
    variable probe_fc
    if {![Number $level]} {
        return -code error "input level '$level' is not a number"
    }
    set ins {}
    set sels {}
    for {set k 0} {$k < $channels} {incr k} {
        lappend ins in$k
        lappend sels sel$k
    }
    set current [format %g [expr {1e-15 * $probe_fc / ($probe_rise + $probe_flat)}]]
    set rise [expr {$probe_start + $probe_rise}]
    set fall [expr {$rise + $probe_flat}]
    set end [expr {$fall + $probe_rise}]

    set lines [list "* charge balance bench of ossamux"]
    lappend lines "xdut [join $ins] [join $sels]" "+ out vdd vss ossamux" ""
    lappend lines "* supplies" "vsupply  vdd  0  {vdd}" "vground  vss  0  0" ""
    lappend lines "* inputs"
    foreach in $ins {
        lappend lines "v$in  $in  0  $level"
    }
    lappend lines "" "* channel $channel deselected, the others off"
    foreach sel $sels {
        if {$sel eq "sel$channel"} {
            lassign $select_fall from to
            lappend lines "v$sel  $sel  0  pwl(0 {vdd} [format %g $from] {vdd} [format %g $to] 0)"
        } else {
            lappend lines "v$sel  $sel  0  0"
        }
    }
    lappend lines "" "* charge probe into out" \
        [format "iprobe  vss  out  pwl(0 0 %g 0 %g %s %g %s %g 0)" \
            $probe_start $rise $current $fall $current $end] ""
    lappend lines "* tolerances of the pedestal bench" \
        ".options reltol=1e-5 trtol=1 abstol=1e-14 vntol=1e-8" ""

    lassign $probe_read from to
    lappend lines ".control" \
        "let half = @vsupply\[dc\] / 2" \
        [format "tran 1p %g 0 10p" $stop] \
        "meas tran gate when v(xdut.xmux.xch$channel.en)=\$&half fall=1" \
        [format "let settled = gate + %g" $settle] \
        [format "meas tran before find v(out) at=%g" $before] \
        "meas tran after find v(out) at=\$&settled" \
        [format "meas tran held find v(out) at=%g" $from] \
        [format "meas tran probed find v(out) at=%g" $to] \
        "let pedestal_mv = (after - before) * 1000" \
        "let probe_mv = (probed - held) * 1000" \
        "let drift_mv = (held - after) * 1000" \
        "let gate_ns = gate * 1e9" \
        "print pedestal_mv" "print probe_mv" "print drift_mv" "print gate_ns" \
        ".endc" ".end"
    return [ossamux::deck::parse [join $lines \n] "charge bench"]
}

# ----------------------------------------------------------------------------
# Simulated terms
# ----------------------------------------------------------------------------

# Pedestal, capacitance and charge of each copy, and the simulated terms as
# differences of the copies' charges. figures holds copy -> figure -> the
# values printed, as the runner gives them.
proc ::ossamux::charge::simulated {figures} {
    variable copies
    variable terms
    variable settle
    variable probe_read
    variable probe_fc
    set found [dict create]
    foreach {name dummies wells} $copies {
        if {![dict exists $figures $name]} {
            return -code error "copy $name has no figures"
        }
        if {[catch {
            ossamux::bench::values [dict get $figures $name] {pedestal_mv probe_mv drift_mv gate_ns}
        } values]} {
            return -code error "copy $name: $values"
        }
        dict with values {}
        set read [expr {1e-9 * $gate_ns + $settle}]
        if {$read >= [lindex $probe_read 0]} {
            return -code error [format "copy %s: the pedestal is read at %.3f ns, after the probe\
                is read at %.3f ns" $name [expr {1e9 * $read}] [expr {1e9 * [lindex $probe_read 0]}]]
        }
        if {$probe_mv <= 0} {
            return -code error "copy $name: the probe moved out by $probe_mv mV, not upwards"
        }
        if {abs($drift_mv) > 0.01 * $probe_mv} {
            return -code error "copy $name: out drifts by $drift_mv mV before the probe,\
                against a probe step of $probe_mv mV"
        }
        set capacitance [expr {1e-15 * $probe_fc / (1e-3 * $probe_mv)}]
        dict set found $name [dict create pedestal_mv $pedestal_mv probe_mv $probe_mv \
            drift_mv $drift_mv gate_ns $gate_ns capacitance $capacitance \
            charge [expr {$capacitance * 1e-3 * $pedestal_mv}]]
    }
    set result [dict create]
    foreach {term names copy less} $terms {
        set q [dict get $found $copy charge]
        if {$less ne ""} {
            set q [expr {$q - [dict get $found $less charge]}]
        }
        dict set result $term $q
    }
    return [dict create copies $found terms $result]
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# Verdict of one term. A term known to within the band is judged by the
# ratio of simulated to hand value. A term whose uncertainty is larger, a
# small difference of large parts, is judged by its distance from the hand
# value against that uncertainty, never finer than floor.
proc ::ossamux::charge::verdict {hand uncertainty simulated tolerance {floor 0}} {
    foreach {name value} [list hand $hand uncertainty $uncertainty simulated $simulated \
            tolerance $tolerance floor $floor] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            return -code error "$name '$value' is not a number"
        }
    }
    if {$uncertainty < 0 || $floor < 0} {
        return -code error "uncertainty and floor must not be below 0"
    }
    if {$tolerance <= 0 || $tolerance >= 1} {
        return -code error "tolerance $tolerance must lie between 0 and 1"
    }
    set ratio [expr {$hand != 0 ? double($simulated) / $hand : ""}]
    set apart [expr {double($simulated) - $hand}]
    if {$hand != 0 && abs($hand) > $floor && $uncertainty <= $tolerance * abs($hand)} {
        set mode ratio
        set limit [expr {$tolerance * abs($hand)}]
        set pass [expr {abs($ratio - 1.0) <= $tolerance}]
    } else {
        set mode absolute
        set limit [expr {max($uncertainty, $floor)}]
        set pass [expr {abs($apart) <= $limit}]
    }
    return [dict create mode $mode ratio $ratio apart $apart limit $limit \
        verdict [expr {$pass ? "pass" : "FAIL"}]]
}

# Rows of every compared term, the capacitance on out and the net step
proc ::ossamux::charge::compare {hand simulated} {
    variable terms
    variable spreads
    variable tolerance
    variable resolution_mv
    set parts [dict get $hand parts]
    set built [dict get $simulated copies built]
    set floor [expr {1e-3 * $resolution_mv * [dict get $built capacitance]}]

    set rows {}
    foreach {term names copy less} $terms {
        lassign [sum $parts $names] value uncertainty
        set measured [dict get $simulated terms $term]
        lappend rows [dict merge [dict create term $term unit fC scale 1e15 hand $value \
            uncertainty $uncertainty simulated $measured] \
            [verdict $value $uncertainty $measured $tolerance $floor]]
    }

    set capacitance [dict get $hand capacitance]
    set spread [expr {[dict get $spreads load] * $capacitance}]
    lappend rows [dict merge [dict create term capacitance unit fF scale 1e15 \
        hand $capacitance uncertainty $spread simulated [dict get $built capacitance]] \
        [verdict $capacitance $spread [dict get $built capacitance] $tolerance]]

    lassign [sum $parts [lsort -unique [lmap entry $parts {lindex $entry 0}]]] net error
    set step [expr {1e3 * $net / $capacitance}]
    set uncertainty [expr {1e3 * hypot($error, [dict get $spreads load] * $net) / $capacitance}]
    lappend rows [dict merge [dict create term net unit mV scale 1 hand $step \
        uncertainty $uncertainty simulated [dict get $built pedestal_mv]] \
        [verdict $step $uncertainty [dict get $built pedestal_mv] $tolerance $resolution_mv]]
    return $rows
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc ::ossamux::charge::Label {term} {
    variable labels
    if {[dict exists $labels $term]} {
        return [dict get $labels $term]
    }
    return $term
}

proc ::ossamux::charge::table {hand simulated rows header} {
    variable copies
    variable spreads
    variable omissions
    variable probe_fc
    set lines $header

    # hand parts
    lappend lines "" "Hand terms, charge onto out in fC"
    lappend lines [format "  %-18s %-18s %10s %8s" term part fC spread]
    set last ""
    foreach entry [dict get $hand parts] {
        lassign $entry term part kind q
        set label [expr {$term eq $last ? "" : [Label $term]}]
        set last $term
        lappend lines [format "  %-18s %-18s %+10.2f %7.0f%%" $label $part [expr {1e15 * $q}] \
            [expr {100 * [dict get $spreads $kind]}]]
    }
    lappend lines [format "  %-37s %+10.2f" "net charge" \
        [expr {1e15 * [lindex [sum [dict get $hand parts] \
            [lsort -unique [lmap entry [dict get $hand parts] {lindex $entry 0}]]] 0]}]]
    lappend lines [format "  capacitance on out: MIM %.1f fF and %d channels off of %.1f fF, %.1f fF" \
        [expr {1e15 * [dict get $hand mim]}] [dict get $hand channels] \
        [expr {1e15 * [dict get $hand load]}] [expr {1e15 * [dict get $hand capacitance]}]]

    # copies
    lappend lines "" "Simulated copies, probe of $probe_fc fC for the capacitance"
    lappend lines [format "  %-9s %-9s %-7s %12s %10s %10s %10s %9s" copy dummies wells \
        pedestal_mv probe_mv c_out_fF charge_fC gate_ns]
    foreach {name dummies wells} $copies {
        set row [dict get $simulated copies $name]
        lappend lines [format "  %-9s %-9s %-7s %+12.4f %10.4f %10.1f %+10.2f %9.3f" $name \
            [expr {[llength $dummies] ? [join $dummies +] : "held"}] \
            [expr {[llength $wells] ? [join $wells +] : "held"}] \
            [dict get $row pedestal_mv] [dict get $row probe_mv] \
            [expr {1e15 * [dict get $row capacitance]}] [expr {1e15 * [dict get $row charge]}] \
            [dict get $row gate_ns]]
    }

    # comparison
    lappend lines "" "Hand against simulation"
    lappend lines [format "  %-20s %-4s %10s %10s %10s %8s %9s %-9s %s" term unit hand \
        uncertainty simulated ratio limit judged verdict]
    foreach row $rows {
        set scale [dict get $row scale]
        set ratio "-"
        if {[dict get $row ratio] ne ""} {
            set ratio [format %.3f [dict get $row ratio]]
        }
        lappend lines [format "  %-20s %-4s %+10.3f %10.3f %+10.3f %8s %9.3f %-9s %s" \
            [Label [dict get $row term]] [dict get $row unit] \
            [expr {$scale * [dict get $row hand]}] [expr {$scale * [dict get $row uncertainty]}] \
            [expr {$scale * [dict get $row simulated]}] $ratio \
            [expr {$scale * [dict get $row limit]}] [dict get $row mode] [dict get $row verdict]]
    }
    set magnitude 0.0
    foreach entry [dict get $hand parts] {
        set magnitude [expr {$magnitude + abs([lindex $entry 3])}]
    }
    foreach row $rows {
        if {[dict get $row term] eq "net" && [dict get $row mode] eq "absolute"} {
            lappend lines "" [format "The net of %+.2f fC is a small difference of parts whose\
                magnitudes add to %.1f fC, so it is judged in mV against its uncertainty." \
                [expr {1e-3 * [dict get $row hand] * [dict get $hand capacitance] * 1e15}] \
                [expr {1e15 * $magnitude}]]
        }
    }
    lappend lines "" "Not in the hand terms:"
    foreach item $omissions {
        lappend lines "  $item"
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# Hand terms, the copies through the loader and the runner, and the table.
# Raises an error naming every failure.
proc ::ossamux::charge::run {folder args} {
    variable root
    variable corner
    variable level
    variable workers
    variable copies
    set options [dict create \
        -corner  $corner \
        -level   $level \
        -workers $workers \
        -sizes   [file join $root cells sizes.txt] \
        -table   [file join $root lib ossamux fit_table.txt] \
        -models  "" \
        -capacitors "" \
        -channel stdout]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            return -code error "unknown option '$key', known: [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    set count [dict get $options -workers]
    if {![string is integer -strict $count] || $count < 0} {
        return -code error "workers must be a whole number, 0 for the default, not '$count'"
    }
    set at [dict get $options -corner]
    set vin [dict get $options -level]

    # hand terms
    set found [inputs [dict get $options -sizes] [dict get $options -table]]
    set sizes [dict get $found sizes]
    set table [dict get $found table]
    set law [dict create]
    foreach type {n p} device {nfet_01v8 pfet_01v8} {
        dict set law $type [gradings $device \
            [ossamux::sizes::finger $sizes bulk_${type}fet_w bulk_${type}fet_fingers] \
            [dict get $sizes switch_l] [dict get $options -models]]
    }
    set capacitor [mim [dict get $sizes cap_side] $at [dict get $options -capacitors]]
    set balance [hand $table $sizes $at $vin $law $capacitor]

    # copies
    file mkdir [file join $folder netlists]
    set text [ossamux::netlist::ossamux $sizes]
    set bench [bench $vin]
    set jobs {}
    foreach {name dummies wells} $copies {
        set path [file join $folder netlists $name.spice]
        set handle [open $path w]
        puts $handle "* $name.spice    Copy of ossamux for the charge balance"
        puts $handle [copy $text $name $dummies $wells $vin]
        close $handle
        lappend jobs charge_$name [ossamux::deck::text $bench -corner $at -netlists [list $path]]
    }
    set results [ossamux::ngspice::run [file join $folder runs] $jobs -workers $count]
    set figures [dict create]
    foreach {name dummies wells} $copies {
        set result [dict get $results charge_$name]
        if {[catch {
            ossamux::ngspice::figures $result {pedestal_mv probe_mv drift_mv gate_ns}
        } values]} {
            return -code error "copy $name: $values (see [dict get $result log])"
        }
        dict set figures $name $values
    }
    set measured [simulated $figures]

    # report
    set rows [compare $balance $measured]
    set offset [dict get $sizes body_release_offset]
    set header [list [format "Charge balance of the pedestal at %s, channel 0 at %g V" $at $vin]]
    lappend header "  sizes [dict get $options -sizes]: pfet_out_ratio\
        [dict get $sizes pfet_out_ratio], body_release_offset $offset"
    lappend header "  fitted table [dict get $options -table]"
    if {$offset < 1} {
        lappend header "  The wells move with or before the main gates at this offset, which\
            the well-step terms do not model."
    }
    set lines [table $balance $measured $rows $header]
    set failures {}
    foreach row $rows {
        if {[dict get $row verdict] ne "pass"} {
            lappend failures [format "%s: hand %.4g against simulated %.4g %s, %s limit %.4g" \
                [Label [dict get $row term]] \
                [expr {[dict get $row scale] * [dict get $row hand]}] \
                [expr {[dict get $row scale] * [dict get $row simulated]}] [dict get $row unit] \
                [dict get $row mode] [expr {[dict get $row scale] * [dict get $row limit]}]]
        }
    }
    lappend lines ""
    if {[llength $failures] == 0} {
        lappend lines "charge: pass"
    } else {
        foreach failure $failures {
            lappend lines "charge: FAIL: $failure"
        }
    }
    puts [dict get $options -channel] [join $lines \n]
    if {[llength $failures] > 0} {
        return -code error [join $failures \n]
    }
    return [dict create hand $balance simulated $measured rows $rows]
}

package provide ossamux::charge 0.1
