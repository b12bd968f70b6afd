# ----------------------------------------------------------------------------
# channel.tcl    Capacitance, Ron and bandwidth projection of one channel
# ----------------------------------------------------------------------------

package require ossamux::models
package require ossamux::deck
package require ossamux::ngspice
package require ossamux::bench
package require ossamux::sizes
package require ossamux::equations
package require ossamux::junctions

namespace eval ::ossamux::channel {
    namespace export run measure hand projection kit wells netlist

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    variable corners  {ss_hot ss_cold}
    variable ports    {in out sel vdd vss}
    variable wrapper  channel_dut
    variable workers  0

    # pad-to-core resistance in Ohm (Pad Cell, section 3)
    variable pad_ohm {
        tt       79.93
        ss_hot   93.11
        ss_cold  90.63
        ff_hot   70.46
    }

    # off channels beside the selected one in mux8
    variable off_channels 7

    # Levels of the figures file, and the grid of the bench: 200 mV steps
    # and 10 mV steps from 0.8 to 1.4 V
    variable levels {0.2 0.9 1.1 1.13 1.6}
    variable grid {}
    for {set millivolts 200} {$millivolts <= 1600} {} {
        lappend grid [format %.2f [expr {$millivolts / 1000.0}]]
        if {$millivolts >= 800 && $millivolts < 1400} {
            incr millivolts 10
        } else {
            incr millivolts 200
        }
    }
    unset millivolts

    # Ron sweep of the bench: 0 to 1.8 V in 10 mV steps
    variable sweep_points 181

    # frequency of the capacitances that the figures use
    variable frequency 10m

    # The off channel reads within 0.002 % from 1 to 10 MHz on the schematic
    # and on both extracted channels.
    variable flatness 0.01

    # The hand estimate of the off channel leaves out the gate-to-body
    # capacitance of the dummies and reads 15 to 19 % under the simulation;
    # a factor of 2 lies far outside.
    variable hand_level     0.9
    variable hand_tolerance 0.3

    # well capacitance of the kit's Magic extraction rules, in fF/um^2 and
    # the same for every well
    variable magic_well_ff_um2 0.12

    # rails and the logic level of each gate net with the channel selected
    variable rails {vdd 1 vss 0}
    variable selected_gates {en 1 en_b 0 ben 1 ben_b 0}

    # per-level figures printed by the bench
    variable cap_names {}
    foreach prefix {off in_low in_high out_low out_high} {
        foreach frequency_name {1m 10m 100m} {
            lappend cap_names ${prefix}_ff_$frequency_name
        }
    }
    unset prefix frequency_name
}

# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

# Value of a SPICE number with an optional scale suffix, or an error
proc ::ossamux::channel::Number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $lower -> mantissa suffix]} {
        return -code error "'$text' is not a number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set found 0
        foreach {name factor} $scales {
            if {[string match $name* $suffix]} {
                set scale $factor
                set found 1
                break
            }
        }
        if {!$found} {
            return -code error "'$text' is not a number"
        }
    }
    set value [expr {double($mantissa) * $scale}]
    if {[regexp -nocase {inf|nan} $value]} {
        return -code error "'$text' is not a finite number"
    }
    return $value
}

proc ::ossamux::channel::Finite {name value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        return -code error "$name '$value' is not a number"
    }
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# Logical lines of a SPICE file, lowercased, without comments and with
# continuation lines joined
proc ::ossamux::channel::Lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error "netlist $path cannot be read"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [string tolower $line]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {(;|\s\$).*$} $line {} line
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                return -code error "$path: a continuation line opens the file"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Subcircuits of a file as name -> {ports lines}
proc ::ossamux::channel::Subcircuits {path} {
    set subcircuits [dict create]
    set name ""
    foreach line [Lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$name ne ""} {
                return -code error "$path: .subckt [lindex $words 1] inside $name"
            }
            set name [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            set body {}
        } elseif {$first eq ".ends"} {
            if {$name eq ""} {
                return -code error "$path: .ends outside a subcircuit"
            }
            dict set subcircuits $name [list $ports $body]
            set name ""
        } elseif {$name ne ""} {
            lappend body $words
        }
    }
    if {$name ne ""} {
        return -code error "$path: subcircuit $name has no .ends"
    }
    return $subcircuits
}

# The cell's subcircuits, after checking that the file holds the cell with
# the ports of a channel
proc ::ossamux::channel::Cell {path cell} {
    variable ports
    set subcircuits [Subcircuits $path]
    set cell [string tolower $cell]
    if {![dict exists $subcircuits $cell]} {
        return -code error "netlist $path holds no subcircuit $cell"
    }
    set found [lindex [dict get $subcircuits $cell] 0]
    if {$found ne $ports} {
        return -code error "subcircuit $cell of $path has the ports '$found', not '$ports'"
    }
    return $subcircuits
}

# Devices and capacitors of the cell, flattened. A device is a dict of its
# type (n or p), nodes d g s b, w, l, ad, as, pd, ps (um) and count; a
# capacitor is a list of two nodes and its value in F. Resistors are wiring
# and carry no capacitance, and any other element fails.
proc ::ossamux::channel::netlist {path cell} {
    variable ports
    set subcircuits [Cell $path $cell]
    set map [dict create]
    foreach port $ports {
        dict set map $port $port
    }
    set found [dict create devices {} capacitors {}]
    Expand $subcircuits [string tolower $cell] $map "" found 0
    return $found
}

proc ::ossamux::channel::Expand {subcircuits name map prefix foundName depth} {
    upvar 1 $foundName found
    if {$depth > 20} {
        return -code error "subcircuit $name is nested too deep"
    }
    lassign [dict get $subcircuits $name] ports body
    foreach words $body {
        set element [lindex $words 0]
        set kind [string index $element 0]
        set plain {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([a-z_]\w*)=(.+)$} $word -> key value]} {
                dict set params $key $value
            } elseif {[dict size $params] == 0} {
                lappend plain $word
            } else {
                return -code error "$prefix$element: '$word' after the parameters"
            }
        }
        set nodes {}
        switch -- $kind {
            r {
                continue
            }
            c {
                if {[llength $plain] < 2} {
                    return -code error "$prefix$element: a capacitor needs two nodes"
                }
                set text [expr {[llength $plain] > 2 ? [lindex $plain 2] : ""}]
                if {$text eq "" && [dict exists $params c]} {
                    set text [dict get $params c]
                }
                if {[catch {Number $text} value]} {
                    return -code error "$prefix$element: capacitance $value"
                }
                set nodes {}
                foreach node [lrange $plain 0 1] {
                    lappend nodes [Node $node $map $prefix]
                }
                dict lappend found capacitors [list {*}$nodes $value]
            }
            x {
                set model [lindex $plain end]
                set connections [lrange $plain 0 end-1]
                if {[dict exists $subcircuits $model]} {
                    set inner [lindex [dict get $subcircuits $model] 0]
                    if {[llength $inner] != [llength $connections]} {
                        return -code error "$prefix$element: $model takes [llength $inner] nodes, not [llength $connections]"
                    }
                    set child [dict create]
                    foreach port $inner node $connections {
                        dict set child $port [Node $node $map $prefix]
                    }
                    Expand $subcircuits $model $child "$prefix$element." found [expr {$depth + 1}]
                } elseif {[regexp {^sky130_fd_pr__([np])fet_01v8$} $model -> type]} {
                    if {[llength $connections] != 4} {
                        return -code error "$prefix$element: a fet takes 4 nodes, not [llength $connections]"
                    }
                    set device [dict create name $prefix$element type $type]
                    foreach key {d g s b} node $connections {
                        dict set device $key [Node $node $map $prefix]
                    }
                    # the kit's own defaults leave out the diffusion
                    foreach key {w l ad as pd ps} {
                        if {![dict exists $params $key]} {
                            if {$key in {w l}} {
                                return -code error "$prefix$element: no $key given"
                            }
                            dict set params $key 0
                        }
                        if {[catch {Number [dict get $params $key]} value]} {
                            return -code error "$prefix$element: $key $value"
                        }
                        dict set device $key $value
                    }
                    set count 1
                    if {[dict exists $params m]} {
                        set count [dict get $params m]
                        if {![regexp {^[1-9][0-9]*$} $count]} {
                            return -code error "$prefix$element: m '$count' is not a whole number above 0"
                        }
                    }
                    dict set device count $count
                    dict lappend found devices $device
                } else {
                    return -code error "$prefix$element: $model is neither a subcircuit of the netlist nor a 01v8 fet"
                }
            }
            default {
                return -code error "$prefix$element: element kind '$kind' is not read by the hand estimate"
            }
        }
    }
}

proc ::ossamux::channel::Node {node map prefix} {
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    if {$node eq "0"} {
        return 0
    }
    return $prefix$node
}

# Net of a node: the local name after the last instance, less the piece
# suffix of an rc extraction (out__label4xt13 is a piece of out)
proc ::ossamux::channel::Net {node} {
    return [ossamux::junctions::net [lindex [split $node .] end]]
}

# ----------------------------------------------------------------------------
# Kit parameters
# ----------------------------------------------------------------------------

# Logical lines of a kit file, lowercased, with continuation lines joined
proc ::ossamux::channel::KitLines {path} {
    if {![file readable $path]} {
        return -code error "kit file $path cannot be read"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [string tolower $line]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] > 0} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            }
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Assignments name = expression of one .param statement, in order
proc ::ossamux::channel::Assignments {text} {
    set pairs {}
    set starts [regexp -all -indices -inline {(?:^|\s)([a-z_]\w*)\s*=(?!=)} $text]
    set marks {}
    foreach {whole name} $starts {
        lappend marks [list [lindex $whole 0] [string range $text {*}$name] [lindex $whole 1]]
    }
    set count [llength $marks]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $marks $index] - name after
        set end [expr {$index + 1 < $count ? [lindex $marks $index+1 0] - 1 : "end"}]
        lappend pairs $name [string trim [string range $text [expr {$after + 1}] $end]]
    }
    return $pairs
}

# Value of an expression of the kit, with names from params. The Monte
# Carlo terms are 0 in a deck without variation, so each gauss and agauss
# call is read as 0.
proc ::ossamux::channel::Evaluate {text params {depth 0}} {
    if {$depth > 30} {
        return -code error "kit expression '$text' nests too deep"
    }
    set text [string map {\{ " " \} " " ' " "} [string tolower $text]]
    regsub -all {\ma?gauss\s*\([^()]*\)} $text 0 text
    set functions {exp exp sqrt sqrt abs abs pow pow min min max max log log ln log}
    set out ""
    set rest $text
    while {$rest ne ""} {
        if {[regexp {^\s+(.*)$} $rest -> rest]} {
            append out " "
        } elseif {[regexp {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(?![a-z_])(.*)$} $rest -> number rest]} {
            append out [expr {double($number)}]
        } elseif {[regexp {^([a-z_]\w*)\s*\((.*)$} $rest -> name rest]} {
            if {![dict exists $functions $name]} {
                return -code error "kit expression '$text' calls $name, which is not read"
            }
            append out "[dict get $functions $name]("
        } elseif {[regexp {^([a-z_]\w*)(.*)$} $rest -> name rest]} {
            if {![dict exists $params $name]} {
                return -code error "kit parameter $name is not defined"
            }
            append out "([Evaluate [dict get $params $name] $params [expr {$depth + 1}]])"
        } elseif {[regexp {^([-+*/(),])(.*)$} $rest -> sign rest]} {
            append out $sign
        } else {
            return -code error "kit expression '$text' is not read"
        }
    }
    if {[catch {expr $out} value]} {
        return -code error "kit expression '$text' cannot be evaluated: $value"
    }
    return [expr {double($value)}]
}

# Model assignments of a subcircuit of the kit: every key asked for, with
# one expression across all its bins
proc ::ossamux::channel::ModelCard {path subcircuit keys} {
    set inside 0
    set found [dict create]
    set models 0
    foreach line [KitLines $path] {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $subcircuit} {
                set inside 1
            }
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            break
        }
        if {[lindex $words 0] ne ".model"} {
            continue
        }
        incr models
        set card [dict create]
        foreach {- key value} [regexp -all -inline {\m([a-z_]\w*)\s*=\s*(\{[^\}]*\}|'[^']*'|[^\s=]+)} $line] {
            dict set card $key [string trim $value]
        }
        foreach key $keys {
            if {![dict exists $card $key]} {
                return -code error "$path: a model of $subcircuit gives no $key"
            }
            set value [string map {" " ""} [dict get $card $key]]
            if {[dict exists $found $key] && [dict get $found $key] ne $value} {
                return -code error "$path: the bins of $subcircuit give $key as [dict get $found $key] and $value"
            }
            dict set found $key $value
        }
    }
    if {!$inside} {
        return -code error "$path holds no subcircuit $subcircuit"
    }
    if {$models == 0} {
        return -code error "$path: $subcircuit holds no model"
    }
    return $found
}

# Junction, overlap, well and MIM parameters at a corner, in SI units, read
# from the kit's section of the corner with the corner's passive files.
proc ::ossamux::channel::kit {corner args} {
    set options [dict create -kit "" -library ""]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            return -code error "unknown option '$key', known: [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    set setting [ossamux::models::corner $corner]
    set lines [ossamux::models::lines $corner -kit [dict get $options -kit] \
        -library [dict get $options -library]]
    lassign [lindex $lines 0] - library section
    set folder [file dirname $library]

    # parameters of the section, its parameter files and the corner's files
    set params [dict create]
    set models [dict create]
    set inside 0
    foreach line [KitLines $library] {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside} {
            set inside [expr {[lindex $words 0] eq ".lib" && [lindex $words 1] eq $section}]
            continue
        }
        if {[lindex $words 0] eq ".endl"} {
            break
        }
        if {[lindex $words 0] eq ".param"} {
            set params [dict merge $params [Assignments [string range $line 6 end]]]
        } elseif {[lindex $words 0] eq ".include"} {
            set path [file join $folder [string trim [lindex $words 1] \"']]
            set tail [file tail $path]
            if {[string match parameters_*.spice $tail] || $tail eq "models_global.spice"} {
                set params [dict merge $params [FileParams $path]]
            } elseif {$tail in {models_fet.spice models_diodes.spice models_capacitors.spice}} {
                dict set models $tail $path
            }
        }
    }
    if {!$inside} {
        return -code error "$library holds no section $section"
    }
    foreach line [lrange $lines 1 end] {
        set params [dict merge $params [FileParams [lindex $line 1]]]
    }
    foreach tail {models_fet.spice models_diodes.spice} {
        if {![dict exists $models $tail]} {
            return -code error "section $section of $library includes no $tail"
        }
    }

    set result [dict create temp [dict get $setting temp]]
    set fet_keys {cjs cjsws cjswgs mjs mjsws mjswgs pbs pbsws pbswgs tcj tcjsw tcjswg
        tpb tpbsw tpbswg tnom cgso cgdo cf}
    foreach type {nfet pfet} {
        set card [ModelCard [dict get $models models_fet.spice] sky130_fd_pr__${type}_01v8 $fet_keys]
        set row [dict create]
        foreach key $fet_keys {
            dict set row $key [Evaluate [dict get $card $key] $params]
        }
        dict set result $type $row
    }
    set diode_keys {cj mj pb cjsw mjsw php cta ctp tpb tphp tref}
    foreach {name subcircuit} {
        pwell sky130_fd_pr__model__parasitic__diode_pw2dn
        nwell sky130_fd_pr__model__parasitic__diode_pd2nw
        dnwell sky130_fd_pr__model__parasitic__diode_ps2dn
    } {
        set card [ModelCard [dict get $models models_diodes.spice] $subcircuit $diode_keys]
        set row [dict create]
        foreach key $diode_keys {
            dict set row $key [Evaluate [dict get $card $key] $params]
        }
        dict set result $name $row
    }
    foreach {name key} {ca sw_cap_mim_ca dw sw_cap_mim_dw} {
        if {![dict exists $params $key]} {
            return -code error "the kit's parameter files give no $key"
        }
        dict set result mim $name [Evaluate [dict get $params $key] $params]
    }
    return $result
}

proc ::ossamux::channel::FileParams {path} {
    set params [dict create]
    foreach line [KitLines $path] {
        if {[string match .param* $line]} {
            set params [dict merge $params [Assignments [string range $line 6 end]]]
        }
    }
    return $params
}

# ----------------------------------------------------------------------------
# Hand estimate
# ----------------------------------------------------------------------------

# Capacitance of a reverse-biased junction in F: area in um^2, side and
# gate-edge lengths in um, bias in V, parameters of the kit's model card at
# temperature temp (C)
proc ::ossamux::channel::junction {card temp area side edge bias} {
    foreach {name value} [list area $area side $side edge $edge bias $bias temperature $temp] {
        Finite $name $value
    }
    set rise [expr {$temp - [dict get $card tnom]}]
    set total 0.0
    foreach {length cj mj pb tcj tpb scale} [list \
            $area cjs mjs pbs tcj tpb 1e-12 \
            $side cjsws mjsws pbsws tcjsw tpbsw 1e-6 \
            $edge cjswgs mjswgs pbswgs tcjswg tpbswg 1e-6] {
        if {$length == 0} {
            continue
        }
        set zero [expr {[dict get $card $cj] * $scale * (1.0 + [dict get $card $tcj] * $rise)}]
        set potential [expr {[dict get $card $pb] - [dict get $card $tpb] * $rise}]
        set factor [expr {1.0 + $bias / $potential}]
        if {$potential <= 0 || $factor <= 0.1} {
            return -code error "junction biased at $bias V is forward biased past the depletion law"
        }
        set total [expr {$total + $zero * $length / pow($factor, [dict get $card $mj])}]
    }
    return $total
}

# Capacitance of a well diode of the kit in F at reverse bias, area in
# um^2 and perimeter in um
proc ::ossamux::channel::well_diode {card temp area perimeter bias} {
    set rise [expr {$temp - [dict get $card tref]}]
    set total 0.0
    foreach {length cj mj pb tc tp} [list $area cj mj pb cta tpb $perimeter cjsw mjsw php ctp tphp] {
        set zero [expr {[dict get $card $cj] * (1.0 + [dict get $card $tc] * $rise)}]
        set potential [expr {[dict get $card $pb] - [dict get $card $tp] * $rise}]
        set factor [expr {1.0 + $bias / $potential}]
        if {$potential <= 0 || $factor <= 0.1} {
            return -code error "well junction biased at $bias V is forward biased past the depletion law"
        }
        set total [expr {$total + $zero * $length / pow($factor, [dict get $card $mj])}]
    }
    return $total
}

# Switched wells of a netlist: each body net that is not a rail, with the
# type of the devices that sit in it (n for the isolated p-well)
proc ::ossamux::channel::Wells {devices} {
    variable rails
    set wells [dict create]
    foreach device $devices {
        set net [Net [dict get $device b]]
        if {[dict exists $rails $net] || $net eq "0"} {
            continue
        }
        set type [dict get $device type]
        if {[dict exists $wells $net] && [dict get $wells $net] ne $type} {
            return -code error "well $net holds both nfets and pfets"
        }
        dict set wells $net $type
    }
    return $wells
}

# Whether a capacitor joins a switched well to a rail, as the extraction
# writes the well junctions
proc ::ossamux::channel::WellToRail {wells first second} {
    variable rails
    foreach {well other} [list $first $second $second $first] {
        if {[dict exists $wells $well] && ([dict exists $rails $other] || $other eq "0")} {
            return 1
        }
    }
    return 0
}

# Hand capacitance of the driven node of one state, in F by term, at input
# and out level. state is off (sel low, in at 0.9 V, drive on out) or
# selected (in and out at the level, drive on in or out). The wells of a
# selected channel follow in through the body ties; every other net is at AC
# ground. Junctions count where exactly one side moves, overlaps and the
# channel where the terminal moves and the gate does not, with half of the
# inverted channel to each side, and the gate-to-body depletion where the
# body moves.
proc ::ossamux::channel::hand {parts kit table corner state drive level args} {
    variable rails
    variable selected_gates
    variable magic_well_ff_um2
    set options [dict create -wells {}]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            return -code error "unknown option '$key', known: [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    Finite level $level
    if {$state ni {off selected}} {
        return -code error "state must be off or selected, not '$state'"
    }
    if {$drive ni {in out} || ($state eq "off" && $drive ne "out")} {
        return -code error "the $state channel is not driven on '$drive'"
    }
    set vdd [dict get [ossamux::models::corner $corner] vdd]
    set temp [dict get $kit temp]
    set devices [dict get $parts devices]
    set wells [Wells $devices]

    # moving nets and DC levels
    set moving [list $drive]
    if {$state eq "selected" && $drive eq "in"} {
        lappend moving {*}[dict keys $wells]
    }
    set dc [dict create vdd $vdd vss 0.0 0 0.0 out $level \
        in [expr {$state eq "off" ? 0.9 : $level}]]
    dict for {net type} $wells {
        if {$state eq "selected"} {
            dict set dc $net $level
        } else {
            dict set dc $net [expr {$type eq "n" ? 0.0 : $vdd}]
        }
    }

    set terms [dict create junction 0.0 overlap 0.0 channel 0.0 body 0.0 wiring 0.0 wells 0.0 \
        netlist_wells 0.0 kit_wells 0.0]
    foreach device $devices {
        set name [dict get $device name]
        set type [dict get $device type]
        set net [dict create]
        set moves [dict create]
        foreach key {d g s b} {
            dict set net $key [Net [dict get $device $key]]
            dict set moves $key [expr {[dict get $net $key] in $moving}]
        }
        if {![dict get $moves d] && ![dict get $moves s] && ![dict get $moves b]} {
            continue
        }
        if {[dict get $moves g]} {
            return -code error "$name: its gate is on the driven net [dict get $net g]"
        }

        # on or off from the logic level of the gate net
        set gate [dict get $net g]
        if {[dict exists $rails $gate]} {
            set high [dict get $rails $gate]
        } elseif {[dict exists $selected_gates $gate]} {
            set high [dict get $selected_gates $gate]
            if {$state eq "off"} {
                set high [expr {1 - $high}]
            }
        } else {
            return -code error "$name: the level of its gate net $gate is not known"
        }
        set gate_v [expr {$high * $vdd}]

        set card [dict get $kit [expr {$type eq "n" ? "nfet" : "pfet"}]]
        set fit [ossamux::equations::params $table $corner [expr {$type eq "n" ? "nfet_01v8" : "pfet_01v8"}]]
        set count [dict get $device count]
        set w [dict get $device w]
        set l [dict get $device l]
        set overlap_um [expr {([dict get $card cgso] + [dict get $card cf]) * 1e-6}]
        set oxide [expr {[dict get $fit cox_ff_um2] * 1e-15 * $w * $l}]
        set share [Inversion $fit $type $gate_v $device $net $dc]
        set channel [expr {$oxide * $share}]

        # gate to a moving body through the depletion layer, which the
        # inverted share of the channel shields
        if {[dict get $moves b]} {
            set slope [dict get $fit n_slope]
            dict set terms body [expr {[dict get $terms body]
                + $count * $oxide * (1.0 - $share) * ($slope - 1.0) / $slope}]
        }
        foreach terminal {d s} area {ad as} perimeter {pd ps} {
            set moved [dict get $moves $terminal]
            if {$moved != [dict get $moves b]} {
                foreach side [list $terminal b] {
                    if {![dict exists $dc [dict get $net $side]]} {
                        return -code error "$name: no DC level for net [dict get $net $side]"
                    }
                }
                set bias [expr {[dict get $dc [dict get $net $terminal]] - [dict get $dc [dict get $net b]]}]
                if {$type eq "p"} {
                    set bias [expr {-$bias}]
                }
                set side [expr {max(0.0, [dict get $device $perimeter] - $w)}]
                dict set terms junction [expr {[dict get $terms junction] + $count
                    * [junction $card $temp [dict get $device $area] $side $w $bias]}]
            }
            if {$moved} {
                dict set terms overlap [expr {[dict get $terms overlap] + $count * $overlap_um * $w}]
                dict set terms channel [expr {[dict get $terms channel] + $count * $channel / 2.0}]
            }
        }
    }

    # capacitors of the netlist; those from a well to a rail give way to the
    # drawn wells
    foreach capacitor [dict get $parts capacitors] {
        lassign $capacitor first second value
        set first [Net $first]
        set second [Net $second]
        if {($first in $moving) == ($second in $moving)} {
            continue
        }
        if {[WellToRail $wells $first $second]} {
            dict set terms netlist_wells [expr {[dict get $terms netlist_wells] + $value}]
        } else {
            dict set terms wiring [expr {[dict get $terms wiring] + $value}]
        }
    }

    # drawn wells, moving with in while the channel is selected
    set drawn [dict get $options -wells]
    if {$state eq "selected" && $drive eq "in" && [dict size $wells] > 0} {
        if {[dict size $drawn] == 0} {
            if {[dict get $terms netlist_wells] > 0} {
                return -code error "the netlist carries capacitance on the switched wells, so the drawn wells are needed"
            }
        } else {
            set magic [expr {$magic_well_ff_um2 * 1e-15
                * ([dict get $drawn pwell area] + [dict get $drawn pbody area])}]
            set diode [expr {[well_diode [dict get $kit pwell] $temp [dict get $drawn pwell area] \
                    [dict get $drawn pwell perimeter] [expr {$vdd - $level}]]
                + [well_diode [dict get $kit nwell] $temp [dict get $drawn pbody area] \
                    [dict get $drawn pbody perimeter] $level]}]
            dict set terms wells $magic
            dict set terms kit_wells $diode
        }
    }

    dict set terms total [expr {[dict get $terms junction] + [dict get $terms overlap]
        + [dict get $terms channel] + [dict get $terms body] + [dict get $terms wiring]
        + [dict get $terms wells]}]
    return $terms
}

# Share of a device's channel capacitance that is inverted: the logistic of
# the overdrive over 2 n kT/q of the fitted equations, whose integral is
# their soft overdrive. The source is the lower side of an nfet and the
# upper side of a pfet.
proc ::ossamux::channel::Inversion {fit type gate device net dc} {
    foreach key {d s b} {
        if {![dict exists $dc [dict get $net $key]]} {
            return -code error "[dict get $device name]: no DC level for net [dict get $net $key]"
        }
        set v($key) [dict get $dc [dict get $net $key]]
    }
    if {$type eq "n"} {
        set source [expr {min($v(d), $v(s))}]
        set vgs [expr {$gate - $source}]
        set vsb [expr {$source - $v(b)}]
    } else {
        set source [expr {max($v(d), $v(s))}]
        set vgs [expr {$source - $gate}]
        set vsb [expr {$v(b) - $source}]
    }
    ossamux::equations::Length $fit [dict get $device l]
    set x [expr {($vgs - [ossamux::equations::threshold $fit $vsb])
        / (2.0 * [dict get $fit n_slope] * [ossamux::equations::thermal $fit])}]
    return [expr {1.0 / (1.0 + exp(-max(-40.0, min(40.0, $x))))}]
}

# ----------------------------------------------------------------------------
# Drawn wells
# ----------------------------------------------------------------------------

# Wells of a layout, measured by KLayout: the deep n-well, the isolated
# p-well (deep n-well not under n-well) and the n-well of the main pfet,
# taken as the n-well clear of deep n-well with the most p+ diffusion.
proc ::ossamux::channel::wells {gds cell folder} {
    variable root
    if {![file isfile $gds] || ![file readable $gds]} {
        return -code error "layout $gds cannot be read"
    }
    if {[auto_execok klayout] eq ""} {
        return -code error "klayout is not on PATH"
    }
    file mkdir $folder
    set out [file join $folder wells_$cell.txt]
    file delete $out
    set script [file join $root lib ossamux well_areas.py]
    if {[catch {exec klayout -zz -r $script -rd gds=[file normalize $gds] -rd cell=$cell \
            -rd out=[file normalize $out] 2>@1} message]} {
        return -code error "well measurement of $gds failed: [string trim $message]"
    }
    return [read_wells $out]
}

# Rows of the well measurement file
proc ::ossamux::channel::read_wells {path} {
    if {![file isfile $path]} {
        return -code error "well measurement $path was not written"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found [dict create]
    set pairs {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4 || [lindex $fields 0] ni {dnwell pwell nwell}} {
            return -code error "$path:$number: line not understood: '$line'"
        }
        lassign $fields kind area perimeter pdiff
        foreach {name value} [list area $area perimeter $perimeter "p+ area" $pdiff] {
            if {![ossamux::ngspice::Number $value] || $value < 0} {
                return -code error "$path:$number: $name '$value' is not a number"
            }
        }
        set row [dict create area $area perimeter $perimeter pdiff $pdiff]
        if {$kind eq "nwell"} {
            lappend pairs [llength $rows] $pdiff
            lappend rows $row
        } elseif {[dict exists $found $kind]} {
            return -code error "$path:$number: $kind is given twice"
        } else {
            dict set found $kind $row
        }
    }
    foreach kind {dnwell pwell} {
        if {![dict exists $found $kind]} {
            return -code error "$path: no $kind row"
        }
    }
    if {[dict get $found dnwell area] <= 0 || [dict get $found pwell area] <= 0} {
        return -code error "$path: the layout holds no isolated p-well in deep n-well"
    }
    if {[llength $pairs] == 0} {
        return -code error "$path: no n-well clear of deep n-well"
    }
    lassign [ossamux::equations::greatest $pairs] index pdiff
    if {$pdiff <= 0} {
        return -code error "$path: no n-well clear of deep n-well holds p+ diffusion"
    }
    dict set found pbody [lindex $rows $index]
    dict set found nwells [llength $rows]
    return $found
}

# ----------------------------------------------------------------------------
# Bandwidth projection
# ----------------------------------------------------------------------------

# Elmore projection of mux8 on ossamux: the pad resistor drives the
# selected channel's in side and, through Ron, out with the MIM, the off
# channels and the selected channel's out side. Capacitances in F,
# resistances in Ohm; returns tau (s), f3db (Hz) and the total on out.
proc ::ossamux::channel::projection {pad ron c_in c_out c_off c_mim {count 7}} {
    foreach {name value} [list "pad resistance" $pad Ron $ron "in side" $c_in \
            "out side" $c_out "off channel" $c_off MIM $c_mim "off channel count" $count] {
        Finite $name $value
        if {$value < 0} {
            return -code error "$name $value must not be below 0"
        }
    }
    set total [expr {$c_mim + $count * $c_off + $c_out}]
    set tau [expr {$pad * ($c_in + $total) + $ron * $total}]
    if {$tau <= 0} {
        return -code error "the projection has no time constant"
    }
    return [dict create tau $tau f3db [expr {1.0 / (2.0 * acos(-1) * $tau)}] out_total $total]
}

# Least projection over the levels of one channel run, as its level and
# bandwidth in Hz
proc ::ossamux::channel::least_projection {table pad c_mim {count 7}} {
    set pairs {}
    foreach level [dict keys [dict get $table caps]] {
        set c [at_level $table $level]
        lappend pairs $level [dict get [projection $pad [ron_at $table $level] [dict get $c in] \
            [dict get $c out] [dict get $c off] $c_mim $count] f3db]
    }
    return [ossamux::equations::least $pairs]
}

# MIM capacitance in F at a corner for a square of side um, by the kit's
# area law with its edge bias
proc ::ossamux::channel::mim {kit side} {
    Finite side $side
    set edge [expr {$side + [dict get $kit mim dw] * 1e6}]
    return [expr {[dict get $kit mim ca] * $edge * $edge}]
}

# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

# Figures of one channel run as the runner returns them, checked and sorted:
# the capacitances by level and name in F, the Ron sweep as level and Ohm
# pairs, and the bench's own greatest Ron, its level and Ron at 0.9 V. The
# greatest Ron is picked again here and must be the bench's.
proc ::ossamux::channel::table {figures} {
    variable grid
    variable cap_names
    variable sweep_points

    foreach name [list cap_level_v {*}$cap_names ron_level_v ron_ohm] {
        if {![dict exists $figures $name]} {
            return -code error "figure $name is missing"
        }
        foreach value [dict get $figures $name] {
            if {![ossamux::ngspice::Number $value]} {
                return -code error "figure $name is not a number: '$value'"
            }
        }
    }
    set single [ossamux::bench::values $figures {ron_max_ohm ron_max_level_v ron_mid_ohm}]

    # capacitances on the bench's grid
    set printed [dict get $figures cap_level_v]
    if {[llength $printed] != [llength $grid]} {
        return -code error "the bench read [llength $printed] levels, not [llength $grid]"
    }
    foreach level $printed expected $grid {
        if {abs($level - $expected) > 1e-6} {
            return -code error "the bench read level $level where $expected was due"
        }
    }
    set caps [dict create]
    foreach name $cap_names {
        set values [dict get $figures $name]
        if {[llength $values] != [llength $grid]} {
            return -code error "figure $name is printed [llength $values] times, not [llength $grid]"
        }
        foreach level $grid value $values {
            dict set caps $level $name [expr {$value * 1e-15}]
        }
    }

    # Ron sweep
    set levels [dict get $figures ron_level_v]
    set values [dict get $figures ron_ohm]
    if {[llength $levels] != $sweep_points || [llength $values] != $sweep_points} {
        return -code error "the Ron sweep holds [llength $levels] levels and [llength $values] values, not $sweep_points"
    }
    set pairs {}
    set index 0
    foreach level $levels value $values {
        if {abs($level - 0.01 * $index) > 1e-6} {
            return -code error "the Ron sweep reads level $level where [format %.2f [expr {0.01 * $index}]] was due"
        }
        if {$value <= 0} {
            return -code error "Ron at $level V is $value Ohm"
        }
        lappend pairs [format %.2f $level] $value
        incr index
    }
    lassign [ossamux::equations::greatest $pairs] level greatest
    set bench [dict get $single ron_max_ohm]
    if {abs($greatest - $bench) > 1e-6 * $bench
            || abs($level - [dict get $single ron_max_level_v]) > 1e-6} {
        return -code error "the greatest Ron of the sweep, $greatest Ohm at $level V, is not the bench's\
            $bench Ohm at [dict get $single ron_max_level_v] V"
    }
    return [dict create caps $caps ron $pairs ron_max $greatest ron_max_level $level \
        ron_mid [dict get $single ron_mid_ohm]]
}

# Capacitances of one level in F at the figures' frequency: the off
# channel, each side of the selected one as the mean of the two drops and
# their half-difference
proc ::ossamux::channel::at_level {table level} {
    variable frequency
    set key [Level $table $level]
    set row [dict get $table caps $key]
    set result [dict create off [dict get $row off_ff_$frequency]]
    foreach side {in out} {
        set low [dict get $row ${side}_low_ff_$frequency]
        set high [dict get $row ${side}_high_ff_$frequency]
        dict set result $side [expr {($low + $high) / 2.0}]
        dict set result ${side}_spread [expr {abs($low - $high) / 2.0}]
    }
    dict set result sum [expr {[dict get $result in] + [dict get $result out]}]
    return $result
}

proc ::ossamux::channel::Level {table level} {
    Finite level $level
    foreach key [dict keys [dict get $table caps]] {
        if {abs($key - $level) < 1e-6} {
            return $key
        }
    }
    return -code error "no capacitance was read at $level V"
}

# Ron at one level of the sweep
proc ::ossamux::channel::ron_at {table level} {
    Finite level $level
    foreach {key value} [dict get $table ron] {
        if {abs($key - $level) < 1e-6} {
            return $value
        }
    }
    return -code error "no Ron was read at $level V"
}

# Greatest relative change of a capacitance from the figures' frequency to
# another, over the levels given, as the change and its level
proc ::ossamux::channel::flatness {table names other levels} {
    variable frequency
    set pairs {}
    foreach level $levels {
        set row [dict get $table caps [Level $table $level]]
        foreach name $names {
            set base [dict get $row ${name}_ff_$frequency]
            if {$base <= 0} {
                return -code error "$name at $level V reads $base F"
            }
            lappend pairs $level [expr {abs([dict get $row ${name}_ff_$other] / $base - 1.0)}]
        }
    }
    return [ossamux::equations::greatest $pairs]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Runs the channel bench on each netlist (label, path and cell) at each
# corner, and the bandwidth bench on the top cell at the same corners when
# one is given, all in one pool of workers. Returns label -> corner -> table
# and bandwidth -> corner -> figures.
proc ::ossamux::channel::measure {folder args} {
    variable root
    variable corners
    variable workers
    variable wrapper
    variable ports
    set options [dict create -netlists {} -corners $corners -workers $workers \
        -bench [file join $root benches channel.sp] -bandwidth ""]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            return -code error "unknown option '$key', known: [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    set chosen [dict get $options -corners]
    set netlists [dict get $options -netlists]
    if {[llength $chosen] == 0} {
        return -code error "no corner given"
    }
    if {[llength $netlists] == 0 || [llength $netlists] % 3} {
        return -code error "netlists must be triples of a label, a path and a cell"
    }

    file mkdir $folder
    set bench [ossamux::deck::bench [dict get $options -bench]]
    set jobs {}
    foreach {label path cell} $netlists {
        if {![regexp {^[a-z_]+$} $label]} {
            return -code error "label '$label' is not a plain name"
        }
        Cell $path $cell
        set wrap [file join $folder wrap_$label.spice]
        set handle [open $wrap w]
        puts $handle "* channel under test, written by ossamux::channel::measure"
        puts $handle ".subckt $wrapper $ports"
        puts $handle "xcell $ports $cell"
        puts $handle ".ends $wrapper"
        close $handle
        foreach corner $chosen {
            lappend jobs channel_${label}_$corner [ossamux::deck::text $bench -corner $corner \
                -netlists [list $path $wrap]]
        }
    }
    set top [dict get $options -bandwidth]
    if {$top ne ""} {
        set wide [ossamux::deck::bench [file join $root benches bandwidth.sp]]
        foreach corner $chosen {
            lappend jobs bandwidth_$corner [ossamux::deck::text $wide -corner $corner -netlists [list $top]]
        }
    }
    set results [ossamux::ngspice::run $folder $jobs -workers [dict get $options -workers]]

    set found [dict create]
    foreach {label path cell} $netlists {
        foreach corner $chosen {
            set result [dict get $results channel_${label}_$corner]
            if {[catch {table [dict get $result figures]} table]} {
                return -code error "$label at $corner: $table (see [dict get $result log])"
            }
            dict set table log [dict get $result log]
            dict set found $label $corner $table
        }
    }
    if {$top ne ""} {
        foreach corner $chosen {
            set result [dict get $results bandwidth_$corner]
            if {[catch {ossamux::bench::values [dict get $result figures] \
                    {f3db_mhz f3db_channel f3db_level_v}} values]} {
                return -code error "bandwidth at $corner: $values (see [dict get $result log])"
            }
            dict set values log [dict get $result log]
            dict set found bandwidth $corner $values
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

# Path as the figures file gives it, from the project's root where it lies
# inside it
proc ::ossamux::channel::Shown {path} {
    variable root
    set full [file normalize $path]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return $full
}

# Runs the schematic and the given channel netlist at each corner, works
# the hand estimate, the drawn wells and the bandwidth projection, writes
# the figures file and raises an error naming every failure.
proc ::ossamux::channel::run {folder args} {
    variable root
    variable corners
    variable workers
    variable levels
    variable grid
    variable pad_ohm
    variable off_channels
    variable flatness
    variable hand_level
    variable hand_tolerance
    variable magic_well_ff_um2

    set options [dict create \
        -netlist   [file join $root build extracted mux_channel.spice] \
        -cell      mux_channel \
        -schematic [file join $root build cells mux_channel.spice] \
        -top       [file join $root build cells ossamux.spice] \
        -sizes     [file join $root cells sizes.txt] \
        -table     [file join $root lib ossamux fit_table.txt] \
        -gds       [file join $root build gds tg_switch.gds] \
        -gds_cell  tg_switch \
        -corners   $corners \
        -workers   $workers \
        -report    [file join $root build channel figures.txt] \
        -channel   stdout]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            return -code error "unknown option '$key', known: [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    set chosen [dict get $options -corners]
    foreach corner $chosen {
        ossamux::models::corner $corner
        if {![dict exists $pad_ohm $corner]} {
            return -code error "no pad resistance is known at $corner"
        }
    }
    set started [clock milliseconds]

    # inputs, read before any run
    set netlists [list schematic [dict get $options -schematic] mux_channel \
        extracted [dict get $options -netlist] [dict get $options -cell]]
    set parts [dict create]
    foreach {label path cell} $netlists {
        dict set parts $label [netlist $path $cell]
    }
    set table [ossamux::equations::read_table [dict get $options -table]]
    set side [dict get [ossamux::sizes::load [dict get $options -sizes]] cap_side]
    set kits [dict create]
    foreach corner $chosen {
        dict set kits $corner [kit $corner]
    }

    # drawn wells, for each netlist that carries the well junctions
    set drawn [dict create]
    set measured [dict create]
    foreach {label path cell} $netlists {
        dict set drawn $label {}
        set switched [Wells [dict get $parts $label devices]]
        foreach capacitor [dict get $parts $label capacitors] {
            lassign $capacitor first second
            if {[WellToRail $switched [Net $first] [Net $second]]} {
                if {[dict size $measured] == 0} {
                    set measured [wells [dict get $options -gds] [dict get $options -gds_cell] $folder]
                }
                dict set drawn $label $measured
                break
            }
        }
    }

    set found [measure [file join $folder runs] -netlists $netlists -corners $chosen \
        -workers [dict get $options -workers] -bandwidth [dict get $options -top]]

    set failures {}
    set lines {}
    lappend lines "# figures.txt    Characterisation of one mux channel" \
        "# Generated by bin/ossamux channel (ossamux::channel::run). Run it again rather than edit this file." \
        "" \
        "schematic  [Shown [dict get $options -schematic]] (mux_channel)" \
        "netlist    [Shown [dict get $options -netlist]] ([dict get $options -cell])" \
        "top cell   [Shown [dict get $options -top]] (bandwidth bench)" \
        "corners    [join $chosen {, }]" \
        "bench      benches/channel.sp through the tool's loader, capacitances at 10 MHz"

    # Ron
    lappend lines "" "1 Ron" "" \
        "Ron is a 1 mV drop over the current into out, in at 0 to 1.8 V in 10 mV steps." "" \
        [format "%-10s %-8s %14s %8s %14s" netlist corner greatest_ohm at_v at_0.9v_ohm]
    foreach {label path cell} $netlists {
        foreach corner $chosen {
            set run [dict get $found $label $corner]
            lappend lines [format "%-10s %-8s %14.2f %8.2f %14.2f" $label $corner \
                [dict get $run ron_max] [dict get $run ron_max_level] [dict get $run ron_mid]]
        }
    }

    # off channel
    lappend lines "" "2 Off channel on out" "" \
        "sel low, in at 0.9 V, out at the level with the AC drive; fF at 10 MHz." "" \
        [format "%-10s %-8s %s" netlist corner [join [lmap level $levels {format %9s ${level}_v}] ""]]
    foreach {label path cell} $netlists {
        foreach corner $chosen {
            set run [dict get $found $label $corner]
            set row [format "%-10s %-8s" $label $corner]
            foreach level $levels {
                append row [format %9.2f [expr {1e15 * [dict get [at_level $run $level] off]}]]
            }
            lappend lines $row
        }
    }
    lappend lines "" "Greatest change from 10 MHz over the bench's [llength $grid] levels from 0.2 to 1.6 V:" ""
    foreach {label path cell} $netlists {
        foreach corner $chosen {
            set run [dict get $found $label $corner]
            lassign [flatness $run off 1m $grid] low_level low
            lassign [flatness $run off 100m $grid] high_level high
            set mark pass
            if {$low > $flatness} {
                set mark FAIL
                lappend failures [format "off channel of %s at %s changes by %.2f %% from 1 to 10 MHz at %s V" \
                    $label $corner [expr {100 * $low}] $low_level]
            }
            lappend lines [format "%-10s %-8s 1 MHz %7.3f %% at %4s V   100 MHz %7.3f %% at %4s V   %s" \
                $label $corner [expr {100 * $low}] $low_level [expr {100 * $high}] $high_level $mark]
        }
    }
    lappend lines "" "The 1 MHz change is held within [expr {100 * $flatness}] %."

    # selected channel
    lappend lines "" "3 Selected channel" "" \
        "sel high, in and out at the level, one side driven while the other is held by an AC-grounded" \
        "source; fF at 10 MHz as the mean of out 1 mV below and 1 mV above in, with half their" \
        "difference after +-." ""
    lappend lines [format "%-10s %-8s %7s %18s %18s %10s" netlist corner level_v in_ff out_ff sum_ff]
    foreach {label path cell} $netlists {
        foreach corner $chosen {
            set run [dict get $found $label $corner]
            set least [format %.2f [dict get $found bandwidth $corner f3db_level_v]]
            foreach level [lsort -real -unique [concat $levels [list $least]]] {
                set c [at_level $run $level]
                lappend lines [format "%-10s %-8s %7.2f %9.2f +- %5.2f %9.2f +- %5.2f %10.2f" $label $corner $level \
                    [expr {1e15 * [dict get $c in]}] [expr {1e15 * [dict get $c in_spread]}] \
                    [expr {1e15 * [dict get $c out]}] [expr {1e15 * [dict get $c out_spread]}] \
                    [expr {1e15 * [dict get $c sum]}]]
            }
        }
    }
    lappend lines "" "Greatest change from 10 MHz over the bench's levels, not held to a limit:" ""
    foreach {label path cell} $netlists {
        foreach corner $chosen {
            set run [dict get $found $label $corner]
            set row [format "%-10s %-8s" $label $corner]
            foreach other {1m 100m} {
                lassign [flatness $run {in_low in_high} $other $grid] at change
                append row [format "   in %s %6.2f %% at %4s V" $other [expr {100 * $change}] $at]
            }
            foreach other {1m 100m} {
                lassign [flatness $run {out_low out_high} $other $grid] at change
                append row [format "   out %s %6.2f %% at %4s V" $other [expr {100 * $change}] $at]
            }
            lappend lines $row
        }
    }

    # projection
    lappend lines "" "4 Bandwidth projection of mux8 on ossamux" "" \
        "tau = R_pad (C_in + C_total) + Ron C_total, C_total = C_mim + $off_channels C_off + C_out, f = 1 / (2 pi tau)." \
        "The ratio is the bandwidth bench's least figure on the schematic over the schematic's projection" \
        "at the bench's level, and the calibrated projection is the projection times that ratio." ""
    set calibration [dict create]
    foreach corner $chosen {
        set kit [dict get $kits $corner]
        set c_mim [mim $kit $side]
        set pad [dict get $pad_ohm $corner]
        set wide [dict get $found bandwidth $corner]
        set level [dict get $wide f3db_level_v]
        set run [dict get $found schematic $corner]
        set c [at_level $run $level]
        set result [projection $pad [ron_at $run $level] [dict get $c in] [dict get $c out] \
            [dict get $c off] $c_mim $off_channels]
        dict set calibration $corner [expr {[dict get $wide f3db_mhz] * 1e6 / [dict get $result f3db]}]
        lappend lines [format "%s: R_pad %.2f Ohm, C_mim %.2f fF (side %s um), bandwidth bench %.2f MHz at %.2f V (channel %d)" \
            $corner $pad [expr {1e15 * $c_mim}] $side [dict get $wide f3db_mhz] [dict get $wide f3db_level_v] \
            [expr {int([dict get $wide f3db_channel])}]]
    }
    lappend lines "" [format "%-10s %-8s %-10s %6s %8s %8s %8s %8s %9s %8s %9s %10s" netlist corner level_of \
        level_v ron_ohm c_in_ff c_off_ff c_out_ff c_total_ff tau_ns proj_mhz calib_mhz]
    foreach label {schematic extracted} {
        foreach corner $chosen {
            set run [dict get $found $label $corner]
            set kit [dict get $kits $corner]
            set c_mim [mim $kit $side]
            set pad [dict get $pad_ohm $corner]
            set wide [dict get $found bandwidth $corner]
            set points [list "greatest Ron" [dict get $run ron_max_level] \
                bench [dict get $wide f3db_level_v]]
            lassign [least_projection $run $pad $c_mim $off_channels] least_level
            lappend points least $least_level
            foreach {kind level} $points {
                set c [at_level $run $level]
                set ron [ron_at $run $level]
                set result [projection $pad $ron [dict get $c in] [dict get $c out] [dict get $c off] \
                    $c_mim $off_channels]
                set f [expr {[dict get $result f3db] / 1e6}]
                set calibrated [expr {$f * [dict get $calibration $corner]}]
                lappend lines [format "%-10s %-8s %-10s %6.2f %8.2f %8.2f %8.2f %8.2f %9.2f %8.4f %9.2f %10.2f" \
                    $label $corner [lindex $kind 0] $level $ron [expr {1e15 * [dict get $c in]}] \
                    [expr {1e15 * [dict get $c off]}] [expr {1e15 * [dict get $c out]}] \
                    [expr {1e15 * [dict get $result out_total]}] [expr {1e9 * [dict get $result tau]}] \
                    $f $calibrated]
            }
        }
    }
    lappend lines ""
    foreach corner $chosen {
        lappend lines [format "calibration ratio at %s: %.4f" $corner [dict get $calibration $corner]]
    }
    lappend lines "" "level_of: greatest Ron of that netlist, the bench's level of least bandwidth on the schematic," \
        "and the least projection over the bench's levels."

    # hand estimate
    set notes {}
    lappend lines "" "5 Hand estimate at $hand_level V" "" \
        "Junctions from the device lines' ad, as, pd and ps with the kit's cj, cjsw, cjswg, mj and pb at" \
        "the corner, overlaps from cgso and cf, the inverted share of the channel from the fitted table," \
        "the gate-to-body depletion where the wells move, the netlist's capacitors as wiring and the drawn" \
        "wells at Magic's $magic_well_ff_um2 fF/um2. The simulated figure must lie within\
        [expr {round(100 * $hand_tolerance)}] % of the hand figure." "" \
        [format "%-10s %-8s %-9s %9s %8s %8s %8s %8s %8s %8s %9s %9s %7s %s" netlist corner node junction \
            overlap channel body wiring wells hand_ff sim_ff spread ratio verdict]
    foreach {label path cell} $netlists {
        foreach corner $chosen {
            set run [dict get $found $label $corner]
            set c [at_level $run $hand_level]
            set sums [dict create hand 0.0 sim 0.0]
            foreach {node state drive simulated spread} [list \
                    off off out [dict get $c off] 0.0 \
                    in selected in [dict get $c in] [dict get $c in_spread] \
                    out selected out [dict get $c out] [dict get $c out_spread]] {
                set terms [hand [dict get $parts $label] [dict get $kits $corner] $table $corner \
                    $state $drive $hand_level -wells [dict get $drawn $label]]
                set total [dict get $terms total]
                set verdict [ossamux::bench::compare $simulated $total $hand_tolerance]
                set mark [dict get $verdict verdict]
                if {$mark ne "pass"} {
                    lappend failures [format "hand estimate of the %s side of %s at %s: %.2f fF simulated against %.2f fF" \
                        $node $label $corner [expr {1e15 * $simulated}] [expr {1e15 * $total}]]
                }
                set row [format "%-10s %-8s %-9s" $label $corner [expr {$state eq "off" ? "off" : "sel_$node"}]]
                foreach term {junction overlap channel body wiring wells} {
                    append row [format " %8.2f" [expr {1e15 * [dict get $terms $term]}]]
                }
                append row [format " %9.2f %9.2f %7.2f %7.3f %s" [expr {1e15 * $total}] \
                    [expr {1e15 * $simulated}] [expr {1e15 * $spread}] [dict get $verdict ratio] $mark]
                lappend lines $row
                if {$state eq "selected"} {
                    dict set sums hand [expr {[dict get $sums hand] + $total}]
                    dict set sums sim [expr {[dict get $sums sim] + $simulated}]
                }
                if {[dict get $terms netlist_wells] > 0} {
                    lappend notes [format "%-10s %-8s drawn at Magic's value %6.2f fF, the netlist's capacitors %6.2f fF,\
                        the kit's well diodes %6.2f fF" $label $corner [expr {1e15 * [dict get $terms wells]}] \
                        [expr {1e15 * [dict get $terms netlist_wells]}] [expr {1e15 * [dict get $terms kit_wells]}]]
                }
            }
            set verdict [ossamux::bench::compare [dict get $sums sim] [dict get $sums hand] $hand_tolerance]
            lappend lines [format "%-10s %-8s %-9s %53s %9.2f %9.2f %7s %7.3f %s" $label $corner sel_sum "" \
                [expr {1e15 * [dict get $sums hand]}] [expr {1e15 * [dict get $sums sim]}] "" \
                [dict get $verdict ratio] [dict get $verdict verdict]]
            if {[dict get $verdict verdict] ne "pass"} {
                lappend failures "hand estimate of the selected sum of $label at $corner"
            }
        }
    }

    # drawn wells
    if {[dict size $measured] > 0} {
        lappend lines "" "6 Drawn wells of [Shown [dict get $options -gds]] ([dict get $options -gds_cell])" "" \
            "The isolated p-well is the deep n-well clear of n-well, and pbody the n-well of greatest p+" \
            "diffusion of the [dict get $measured nwells] clear of deep n-well." "" \
            [format "%-8s %12s %14s %14s" well area_um2 perimeter_um magic_ff]
        foreach kind {dnwell pwell pbody} {
            lappend lines [format "%-8s %12.3f %14.3f %14.2f" $kind [dict get $measured $kind area] \
                [dict get $measured $kind perimeter] \
                [expr {$magic_well_ff_um2 * [dict get $measured $kind area]}]]
        }
        lappend lines "" "With the channel selected and in driven, the wells at the level against their rails:" ""
        lappend lines {*}$notes
    } else {
        lappend lines "" "6 Drawn wells" "" "The netlist carries no capacitance on a switched well, so no layout was measured."
    }

    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    lappend lines "" [format "run time %.0f s on %s workers" $seconds \
        [expr {[dict get $options -workers] == 0 ? [ossamux::ngspice::workers] : [dict get $options -workers]}]]
    if {[llength $failures] == 0} {
        lappend lines "channel: pass"
    } else {
        foreach failure $failures {
            lappend lines "channel: FAIL: $failure"
        }
    }

    set report [dict get $options -report]
    file mkdir [file dirname $report]
    set handle [open $report w]
    puts $handle [join $lines \n]
    close $handle
    puts [dict get $options -channel] [join $lines \n]
    if {[llength $failures] > 0} {
        return -code error [join $failures \n]
    }
    return [dict create found $found calibration $calibration wells $drawn]
}

package provide ossamux::channel 0.1
