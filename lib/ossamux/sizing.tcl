# ----------------------------------------------------------------------------
# sizing.tcl    Switch sizes from the equations and a sweep
# ----------------------------------------------------------------------------

package require ossamux::models
package require ossamux::deck
package require ossamux::ngspice
package require ossamux::equations
package require ossamux::netlist
package require ossamux::pelgrom
package require ossamux::sizes
package require ossamux::fit
package require ossamux::bench

namespace eval ::ossamux::sizing {
    namespace export budgets judge propose candidates sweep choose run write_sizes \
        tied_report command_line

    # Design targets. The Ron targets hold a tenth of the row back for the
    # extracted wiring. Each device's leakage is held to its allocation in
    # the leakage budget, and the load on out to the upper end of the
    # pedestal budget's capacitance.
    # name        corner   limit    unit  source
    variable budgets {
        ron_cold    ss_cold  900      Ohm   {ron_worst_cold row, 1000 Ohm less a tenth}
        ron_hot     ss_hot   900      Ohm   {ron_worst row, 1000 Ohm less a tenth}
        ron_mid     tt       450      Ohm   {ron_mid row, 500 Ohm less a tenth}
        mismatch    tt       1.2      %     {design target of the mismatch budget}
        leakage_n   ff_hot   1.2e-9   A     {nfet allocation of the leakage budget}
        leakage_p   ff_hot   0.5e-9   A     {pfet allocation of the leakage budget}
        out_load    ss_hot   6.5e-12  F     {upper end of the pedestal budget's load on out}
    }

    # the sampling capacitor and the channels that stay off
    variable load_cap      1e-12
    variable off_channels  7
    variable mid_level     0.9

    # fingers are the table's width, and main fingers come in pairs
    variable pair_limit    100

    # grid steps of the refinement rounds, as fractions of the centre
    variable rounds        {0.2 0.1 0.05}

    # the starting point of the plan, swept beside the candidates
    variable start {nfet_w 160 pfet_w 250 nfet_dummy_w 80 pfet_dummy_w 125}

    # Targets added for the run with both bodies tied to the input. The
    # bandwidth budget lets layout parasitics, well capacitance and the
    # body switches take up to half of the schematic figure, so the
    # schematic is held to twice the 100 MHz of the rows.
    # name            corner   least    unit  source
    variable tied_budgets {
        bandwidth_hot   ss_hot   200e6    Hz    {bandwidth row, 100 MHz doubled for the bandwidth budget's parasitics}
        bandwidth_cold  ss_cold  200e6    Hz    {bandwidth_cold row, 100 MHz doubled for the bandwidth budget's parasitics}
    }

    # figure of each target in a corner's figures
    variable figure_keys {
        ron_cold        ron_max
        ron_hot         ron_max
        ron_mid         ron_mid
        mismatch        mismatch
        leakage_n       leakage_n
        leakage_p       leakage_p
        out_load        out_load
        bandwidth_hot   bandwidth
        bandwidth_cold  bandwidth
    }

    # Levels of the selected input in the bandwidth decks, in mV: first,
    # last and step. The least lies near 1.1 V with the bodies tied.
    variable bandwidth_levels  {800 1400 10}
    variable bandwidth_sweep   "ac dec 20 1k 10g"
}

# ----------------------------------------------------------------------------
# Budgets
# ----------------------------------------------------------------------------

# Budgets of the plain run (body rail) or of the run with both bodies tied
# to the input (body input), each bounding its figure from above (max) or
# from below (min)
proc ::ossamux::sizing::budgets {{body rail}} {
    variable budgets
    variable tied_budgets
    Prefix $body
    set result [dict create]
    foreach {name corner limit unit source} $budgets {
        dict set result $name [dict create corner $corner limit $limit unit $unit source $source \
            bound max]
    }
    if {$body eq "input"} {
        foreach {name corner limit unit source} $tied_budgets {
            dict set result $name [dict create corner $corner limit $limit unit $unit \
                source $source bound min]
        }
    }
    return $result
}

# Prefix of the switch rows in the sizes file
proc ::ossamux::sizing::Prefix {body} {
    switch -- $body {
        rail  { return "" }
        input { return bulk_ }
    }
    return -code error "body must be rail or input, not '$body'"
}

# Budgets that a set of figures misses, each with its excess as a
# fraction: the figure over the limit, less one, for an upper bound, and
# the limit over the figure, less one, for a lower bound. A figure that is
# missing, not a number or below 0 is an error, and so is a figure of 0
# under a lower bound.
proc ::ossamux::sizing::judge {figures {body rail}} {
    set misses [dict create]
    dict for {name budget} [budgets $body] {
        if {![dict exists $figures $name]} {
            return -code error "figure $name is missing"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || [regexp -nocase {nan} $value]} {
            return -code error "figure $name is not a number: '$value'"
        }
        if {$value < 0} {
            return -code error "figure $name is below 0: $value"
        }
        set limit [dict get $budget limit]
        if {[dict get $budget bound] eq "min"} {
            if {$value == 0} {
                return -code error "figure $name is 0"
            }
            if {$value < $limit} {
                dict set misses $name [expr {double($limit) / $value - 1.0}]
            }
        } elseif {$value > $limit} {
            dict set misses $name [expr {double($value) / $limit - 1.0}]
        }
    }
    return $misses
}

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# A sizes dict with the switch widths given and every other size kept.
# Main widths round up to pairs of fingers, dummies to whole fingers.
proc ::ossamux::sizing::resize {base finger wn wp wdn wdp {body rail}} {
    variable pair_limit
    set prefix [Prefix $body]
    set sizes $base
    foreach key [list ${prefix}nfet_w ${prefix}pfet_w] value [list $wn $wp] {
        set pairs [expr {int(ceil($value / (2.0 * $finger) - 1e-9))}]
        if {$pairs < 1} {
            set pairs 1
        }
        if {$pairs > $pair_limit} {
            return -code error "$key of $value um needs more than $pair_limit finger pairs"
        }
        dict set sizes $key [Width [expr {2 * $pairs * $finger}]]
        dict set sizes [string map {_w _fingers} $key] [expr {2 * $pairs}]
    }
    foreach key [list ${prefix}nfet_dummy_w ${prefix}pfet_dummy_w] value [list $wdn $wdp] {
        set count [expr {int(round(double($value) / $finger))}]
        dict set sizes $key [Width [expr {$count * $finger}]]
        dict set sizes [string map {_w _fingers} $key] $count
    }
    return $sizes
}

proc ::ossamux::sizing::Width {value} {
    set text [format %.3f $value]
    return [regsub {\.?0+$} $text {}]
}

proc ::ossamux::sizing::Key {sizes {body rail}} {
    set prefix [Prefix $body]
    return [join [lmap key {nfet_w pfet_w nfet_dummy_w pfet_dummy_w} {
        dict get $sizes $prefix$key}] /]
}

# Gate area of the switch and its dummies, um2
proc ::ossamux::sizing::area {sizes {body rail}} {
    set prefix [Prefix $body]
    set total 0.0
    foreach key {nfet_w pfet_w nfet_dummy_w pfet_dummy_w} {
        set total [expr {$total + [dict get $sizes $prefix$key]}]
    }
    return [expr {$total * [dict get $sizes switch_l]}]
}

# Capacitance on out: the sampling capacitor and the off channels
proc ::ossamux::sizing::out_load {channel} {
    variable load_cap
    variable off_channels
    return [expr {$load_cap + $off_channels * $channel}]
}

proc ::ossamux::sizing::Geometry {sizes {body rail}} {
    Prefix $body
    set rows [expr {$body eq "rail" ? "diffusion" : "bulk_diffusion"}]
    return [dict create n [ossamux::netlist::$rows $sizes n] \
        p [ossamux::netlist::$rows $sizes p]]
}

# ----------------------------------------------------------------------------
# Proposal
# ----------------------------------------------------------------------------

# Figures of a set of sizes by the equations, at each corner. With the
# bodies tied to the input the switch rows are the bulk-switched ones, the
# leakage counts the body ties, and the bandwidth is the first-order one of
# the worst Ron into the out load.
proc ::ossamux::sizing::estimate {table sizes {body rail}} {
    variable mid_level
    set prefix [Prefix $body]
    set l [dict get $sizes switch_l]
    set wn [dict get $sizes ${prefix}nfet_w]
    set wp [dict get $sizes ${prefix}pfet_w]
    set geometry [Geometry $sizes $body]
    set result [dict create]
    foreach corner [ossamux::models::corners locked] {
        lassign [ossamux::equations::greatest \
            [ossamux::equations::curve $table $corner $wn $wp $l $body]] level worst
        set channel [ossamux::equations::load $table $corner $geometry $l]
        if {$body eq "rail"} {
            lassign [ossamux::equations::leakage $table $corner $wn $wp] - leak
            lassign [ossamux::equations::device_leakage $table $corner nfet_01v8 $wn] - leak_n
            lassign [ossamux::equations::device_leakage $table $corner pfet_01v8 $wp] - leak_p
        } else {
            set tie_n [dict get $sizes body_nfet_w]
            set tie_p [dict get $sizes body_pfet_w]
            lassign [ossamux::equations::tied_leakage $table $corner $wn $wp $tie_n $tie_p] - leak
            lassign [ossamux::equations::tied_leakage $table $corner $wn 0 $tie_n 0] - leak_n
            lassign [ossamux::equations::tied_leakage $table $corner 0 $wp 0 $tie_p] - leak_p
        }
        set row [dict create \
            ron_max   $worst \
            ron_level $level \
            ron_mid   [ossamux::equations::ron_switch $table $corner $mid_level $wn $wp $l $body] \
            mismatch  [ossamux::equations::mismatch $table $corner $mid_level $wn $wp $l $body] \
            leakage   $leak \
            leakage_n $leak_n \
            leakage_p $leak_p \
            channel   $channel \
            out_load  [out_load $channel]]
        if {$body eq "input"} {
            dict set row bandwidth [ossamux::equations::bandwidth $worst [out_load $channel]]
            dict set row bandwidth_level $level
        }
        dict set result $corner $row
    }
    return $result
}

# The budgets' figures, each at its own corner
proc ::ossamux::sizing::at_budgets {figures {body rail}} {
    variable figure_keys
    set result [dict create]
    dict for {name budget} [budgets $body] {
        set corner [dict get $budget corner]
        if {![dict exists $figures $corner]} {
            return -code error "figures at $corner are missing"
        }
        set key [dict get $figure_keys $name]
        if {![dict exists $figures $corner $key]} {
            return -code error "figure $key at $corner is missing"
        }
        dict set result $name [dict get $figures $corner $key]
    }
    return $result
}

# Least width, in finger pairs, for which test returns true, searched from
# one pair upward; returns 0 if none up to the limit does
proc ::ossamux::sizing::Least {finger test} {
    variable pair_limit
    for {set pairs 1} {$pairs <= $pair_limit} {incr pairs} {
        set w [expr {2.0 * $pairs * $finger}]
        if {[{*}$test $w]} {
            return $w
        }
    }
    return 0
}

proc ::ossamux::sizing::MismatchMet {table l wp limit body wn} {
    variable mid_level
    return [expr {[ossamux::equations::mismatch $table tt $mid_level $wn $wp $l $body] <= $limit}]
}

proc ::ossamux::sizing::RonMet {table l wn limits body wp} {
    variable mid_level
    foreach {corner limit} $limits {
        lassign [ossamux::equations::greatest \
            [ossamux::equations::curve $table $corner $wn $wp $l $body]] - worst
        if {$worst > $limit} {
            return 0
        }
    }
    set mid [ossamux::equations::ron_switch $table tt $mid_level $wn $wp $l $body]
    return [expr {$mid <= [dict get [budgets] ron_mid limit]}]
}

# Width of the dummy that draws, when it turns on, the charge that its main
# device gives out at turn-off. The dummies sit in wells on the rails,
# whatever the main device's body.
proc ::ossamux::sizing::DummyWidth {table device w l {body rail}} {
    variable mid_level
    set main [ossamux::equations::charge $table tt $device $mid_level $w $l $body]
    set out [expr {([dict get $main channel] + [dict get $main overlap]) / 2.0}]
    set unit [ossamux::equations::charge $table tt $device $mid_level 1.0 $l]
    return [expr {$out / [dict get $unit total]}]
}

# Proposed sizes: the nfet from the mismatch target, the pfet from the
# worst Ron at both slow corners, and the dummies from the charge balance.
# The two widths depend on each other a little, so three passes are made.
# The plain run starts from the plan's starting point, whatever the base
# file holds, and the run with the bodies tied from the base file's chosen
# bulk-switched sizes.
proc ::ossamux::sizing::propose {table base {body rail}} {
    set prefix [Prefix $body]
    set budgets [budgets $body]
    set l [dict get $base switch_l]
    set finger [dict get [ossamux::equations::params $table tt nfet_01v8] w_um]
    set ron_limits [list ss_cold [dict get $budgets ron_cold limit] \
        ss_hot [dict get $budgets ron_hot limit]]
    variable start
    set origin [expr {$body eq "rail" ? $start : $base}]
    set wn [dict get $origin ${prefix}nfet_w]
    set wp [dict get $origin ${prefix}pfet_w]
    set notes {}
    for {set pass 0} {$pass < 3} {incr pass} {
        set found [Least $finger [list [namespace current]::MismatchMet $table $l $wp \
            [dict get $budgets mismatch limit] $body]]
        if {$found == 0} {
            lappend notes "no nfet width up to the limit meets the mismatch target"
        } else {
            set wn $found
        }
        set found [Least $finger [list [namespace current]::RonMet $table $l $wn $ron_limits $body]]
        if {$found == 0} {
            lappend notes "no pfet width up to the limit meets the Ron targets"
        } else {
            set wp $found
        }
    }
    set wdn [DummyWidth $table nfet_01v8 $wn $l $body]
    set wdp [DummyWidth $table pfet_01v8 $wp $l $body]
    set sizes [resize $base $finger $wn $wp $wdn $wdp $body]
    set figures [estimate $table $sizes $body]
    return [dict create sizes $sizes figures $figures \
        misses [judge [at_budgets $figures $body] $body] notes [lsort -unique $notes] \
        dummy_share [list [expr {$wdn / $wn}] [expr {$wdp / $wp}]]]
}

# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

# Candidates on a three by three grid of main widths around the centre, the
# dummies keeping their share
proc ::ossamux::sizing::candidates {centre finger fraction shares {body rail}} {
    set prefix [Prefix $body]
    set wn [dict get $centre ${prefix}nfet_w]
    set wp [dict get $centre ${prefix}pfet_w]
    set stepn [expr {max(2.0 * $finger, 2.0 * $finger * round($fraction * $wn / (2.0 * $finger)))}]
    set stepp [expr {max(2.0 * $finger, 2.0 * $finger * round($fraction * $wp / (2.0 * $finger)))}]
    lassign $shares sharen sharep
    set result {}
    set keys {}
    foreach dn {-1 0 1} {
        foreach dp {-1 0 1} {
            set n [expr {$wn + $dn * $stepn}]
            set p [expr {$wp + $dp * $stepp}]
            if {$n < 2.0 * $finger || $p < 2.0 * $finger} {
                continue
            }
            set sizes [resize $centre $finger $n $p [expr {$sharen * $n}] [expr {$sharep * $p}] $body]
            if {[Key $sizes $body] ni $keys} {
                lappend keys [Key $sizes $body]
                lappend result $sizes
            }
        }
    }
    return $result
}

# Title and sources of a sizing deck
proc ::ossamux::sizing::Opening {title half} {
    variable mid_level
    return [list $title "vdd vdd 0 dc {vdd}" "vin in 0 dc $mid_level" \
        "vweak_n weak_n 0 dc {vdd - 0.001}" "vweak_p weak_p 0 dc 0.001" \
        "vlow low 0 dc 0" "vhigh high 0 dc {vdd}" "vhalf half 0 dc $half"]
}

# One candidate switched on, and with each gate 1 mV weaker, out held 1 mV
# under the input. bodies holds the body phases of a bulk-switched cell.
proc ::ossamux::sizing::Selected {index name bodies} {
    set lines {}
    foreach case {on weak_n weak_p} en {vdd weak_n vdd} en_b {0 0 weak_p} {
        lappend lines "e${case}_$index o${case}_$index x${case}_$index in 0 1"
        lappend lines "v${case}_$index x${case}_$index 0 dc -1m"
        lappend lines [join [concat x${case}_$index in o${case}_$index $en $en_b $bodies vdd 0 $name]]
    }
    return $lines
}

# One corner's deck over every candidate: Ron over the input range and at
# mid-rail, the Ron with each gate 1 mV weaker, the off leakage into the
# input with out at the other rail, and the off channel's load on out.
proc ::ossamux::sizing::Bench {corner candidates} {
    set vdd [dict get [ossamux::models::corner $corner] vdd]
    set half [expr {$vdd / 2.0}]
    set lines [Opening "* sizing sweep" $half]
    set index 0
    foreach sizes $candidates {
        set name tg_$index
        lappend lines "" [ossamux::netlist::plain_switch $sizes $name]
        # on, and each gate 1 mV weaker, out 1 mV under the input
        lappend lines {*}[Selected $index $name {}]
        # off: input low with out high, and the reverse, for the switch and
        # for each main device alone, the only devices on the input
        lappend lines "vll_$index ll_$index 0 dc 0"
        lappend lines "xll_$index ll_$index high 0 vdd vdd 0 $name"
        lappend lines "vlh_$index lh_$index 0 dc {vdd}"
        lappend lines "xlh_$index lh_$index low 0 vdd vdd 0 $name"
        set l [dict get $sizes switch_l]
        foreach type {n p} gate {0 vdd} bulk {0 vdd} {
            set row [dict get [ossamux::netlist::diffusion $sizes $type] main]
            set finger [ossamux::sizes::finger $sizes ${type}fet_w ${type}fet_fingers]
            set count [dict get $sizes ${type}fet_fingers]
            foreach case {ll lh} level {0 {{vdd}}} other {high low} {
                set node ${case}_${type}_$index
                lappend lines "v$node $node 0 dc $level"
                lappend lines [ossamux::netlist::Device x$node $type $node $gate $other $bulk \
                    $finger $l $count $row]
            }
        }
        # off channel seen from out
        lappend lines "vc_$index c_$index 0 dc $half ac 1"
        lappend lines "xc_$index half c_$index 0 vdd vdd 0 $name"
        incr index
    }
    lappend lines {*}[Measures $corner $vdd $index]
    return [ossamux::deck::parse [join $lines \n] "sizing bench at $corner"]
}

# The same deck for the bulk-switched tg_switch. While selected, ben is
# high and ben_b low, so both bodies follow the input, and the Ron is read
# from the current into out, which leaves the body tie's path out. While
# off, ben is low and ben_b high, so the bodies sit on the rails, and each
# side's part of the input leakage is its main device with its body tie.
proc ::ossamux::sizing::TiedBench {corner candidates} {
    set vdd [dict get [ossamux::models::corner $corner] vdd]
    set half [expr {$vdd / 2.0}]
    set lines [Opening "* sizing sweep, bodies tied to the input" $half]
    set index 0
    foreach sizes $candidates {
        set name tg_$index
        lappend lines "" [ossamux::netlist::tg_switch $sizes $name]

        # selected, and each gate 1 mV weaker, out 1 mV under the input
        lappend lines {*}[Selected $index $name {vdd 0}]

        # off, input low with out high and the reverse
        lappend lines "vll_$index ll_$index 0 dc 0"
        lappend lines "xll_$index ll_$index high 0 vdd 0 vdd vdd 0 $name"
        lappend lines "vlh_$index lh_$index 0 dc {vdd}"
        lappend lines "xlh_$index lh_$index low 0 vdd 0 vdd vdd 0 $name"

        # each side alone: main device, body tie and any edge finger on in,
        # well on its rail
        set l [dict get $sizes switch_l]
        set tie_l [dict get $sizes body_l]
        foreach type {n p} gate {0 vdd} rail {0 vdd} {
            set diffusion [ossamux::netlist::bulk_diffusion $sizes $type]
            set row [dict get $diffusion main]
            set edge [dict get $diffusion edge_in]
            set finger [ossamux::sizes::finger $sizes bulk_${type}fet_w bulk_${type}fet_fingers]
            set count [dict get $sizes bulk_${type}fet_fingers]
            set tie [dict get $sizes body_${type}fet_w]
            foreach case {ll lh} level {0 {{vdd}}} other {high low} {
                set node ${case}_${type}_$index
                lappend lines "v$node $node 0 dc $level"
                lappend lines [ossamux::netlist::Device x$node $type $node $gate $other $rail \
                    $finger $l $count $row]
                lappend lines [ossamux::netlist::Device x${node}_tie $type $rail $gate $node $rail \
                    $tie $tie_l 1 [ossamux::netlist::single_finger $tie]]
                if {[dict get $edge count] > 0} {
                    lappend lines [ossamux::netlist::Device x${node}_edge $type $node $gate $node \
                        $rail $finger $l [dict get $edge count] $edge]
                }
            }
        }

        # off channel seen from out
        lappend lines "vc_$index c_$index 0 dc $half ac 1"
        lappend lines "xc_$index half c_$index 0 vdd 0 vdd vdd 0 $name"
        incr index
    }
    lappend lines {*}[Measures $corner $vdd $index]
    return [ossamux::deck::parse [join $lines \n] "tied sizing bench at $corner"]
}

# Control block of a sweep deck over count candidates
proc ::ossamux::sizing::Measures {corner vdd count} {
    set lines [list ".control" "op"]
    for {set k 0} {$k < $count} {incr k} {
        foreach case {on weak_n weak_p} {
            lappend lines "let g_${case}_$k = i(v${case}_$k) / 1m"
            lappend lines "echo \"g_${case}_$k = \$&g_${case}_$k\""
        }
        foreach case {ll lh ll_n_ lh_n_ ll_p_ lh_p_} {
            set figure [string trimright leak_${case} _]_$k
            set source v[string trimright $case _]_$k
            lappend lines "let $figure = -i($source)"
            lappend lines "echo \"$figure = \$&$figure\""
        }
    }
    lappend lines "dc vin 0 $vdd 0.01"
    set vectors {}
    for {set k 0} {$k < $count} {incr k} {
        lappend lines "let r_$k = 1m / i(von_$k)"
        lappend vectors r_$k
    }
    lappend lines "wrdata sizing_${corner}_ron.txt [join $vectors]"
    lappend lines "ac lin 1 1e6 1e6" "let omega = 2 * pi * 1e6"
    for {set k 0} {$k < $count} {incr k} {
        lappend lines "let c_$k = -imag(i(vc_$k)) / omega"
        lappend lines "echo \"c_$k = \$&c_$k\""
    }
    lappend lines ".endc"
    return $lines
}

# ----------------------------------------------------------------------------
# Bandwidth
# ----------------------------------------------------------------------------

# Input levels of the bandwidth decks, mV
proc ::ossamux::sizing::Levels {} {
    variable bandwidth_levels
    lassign $bandwidth_levels first last step
    set levels {}
    for {set level $first} {$level <= $last} {incr level $step} {
        lappend levels $level
    }
    return $levels
}

# One candidate's whole ossamux with channel 0 selected and the other
# inputs at mid-rail. Each level of in0 prints its -3 dB frequency against
# the gain at the first point of the sweep, as the bandwidth bench does.
proc ::ossamux::sizing::BandwidthBench {sizes} {
    variable mid_level
    variable bandwidth_sweep
    set ins [lmap k {0 1 2 3 4 5 6 7} {string cat in $k}]
    set sels [lmap k {0 1 2 3 4 5 6 7} {string cat sel $k}]
    set lines [list "* sizing bandwidth" [ossamux::netlist::ossamux $sizes] ""]
    lappend lines "xdut [join $ins] [join $sels] out vdd vss ossamux"
    lappend lines "vsupply vdd 0 {vdd}" "vground vss 0 0"
    foreach k {0 1 2 3 4 5 6 7} {
        if {$k == 0} {
            lappend lines "vin0 in0 0 dc $mid_level ac 1" "vsel0 sel0 0 {vdd}"
        } else {
            lappend lines "vin$k in$k 0 dc $mid_level" "vsel$k sel$k 0 0"
        }
    }
    lappend lines ".control"
    foreach level [Levels] {
        lappend lines "alter vin0 dc = [format %.3f [expr {$level / 1000.0}]]" $bandwidth_sweep \
            "let gain = vdb(out) - vdb(out)\[0\]" "meas ac f3db_$level when gain=-3 fall=1" \
            "destroy all"
    }
    lappend lines ".endc"
    return [ossamux::deck::parse [join $lines \n] "sizing bandwidth bench"]
}

# Least -3 dB frequency over the levels of one bandwidth run, as its level
# in V and the frequency in Hz. Every level must print one number above 0.
proc ::ossamux::sizing::LeastBandwidth {found} {
    set levels [Levels]
    set values [ossamux::bench::values $found [lmap level $levels {string cat f3db_ $level}]]
    set pairs {}
    foreach level $levels {
        set value [dict get $values f3db_$level]
        if {$value <= 0} {
            return -code error "figure f3db_$level is not a frequency above 0: '$value'"
        }
        lappend pairs [format %.3f [expr {$level / 1000.0}]] $value
    }
    return [ossamux::equations::least $pairs]
}

# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

# Figures of every candidate at every locked corner from one ngspice run
# each. The mismatch takes each gate's Ron slope from the run and each
# device's threshold sigma from the kit's coefficients. With the bodies
# tied, each candidate also runs one bandwidth deck at each corner.
proc ::ossamux::sizing::sweep {folder candidates {workers 0} {body rail}} {
    set jobs {}
    set corners [ossamux::models::corners locked]
    set bench [expr {[Prefix $body] eq "" ? "Bench" : "TiedBench"}]
    foreach corner $corners {
        lappend jobs sizing_$corner [ossamux::deck::text [$bench $corner $candidates] -corner $corner]
    }
    if {$body eq "input"} {
        set index 0
        foreach sizes $candidates {
            set deck [BandwidthBench $sizes]
            foreach corner $corners {
                lappend jobs bandwidth_${corner}_$index [ossamux::deck::text $deck -corner $corner]
            }
            incr index
        }
    }
    set results [ossamux::ngspice::run $folder $jobs -workers $workers]

    set count [llength $candidates]
    set figures {}
    for {set k 0} {$k < $count} {incr k} {
        lappend figures [dict create]
    }
    foreach corner $corners {
        set result [dict get $results sizing_$corner]
        set names {}
        for {set k 0} {$k < $count} {incr k} {
            lappend names g_on_$k g_weak_n_$k g_weak_p_$k leak_ll_$k leak_lh_$k \
                leak_ll_n_$k leak_lh_n_$k leak_ll_p_$k leak_lh_p_$k c_$k
        }
        set found [ossamux::ngspice::figures $result $names]
        dict for {name values} $found {
            if {[llength $values] != 1} {
                return -code error "sizing at $corner: $name printed [llength $values] times"
            }
        }
        set vectors {}
        for {set k 0} {$k < $count} {incr k} {
            lappend vectors r_$k
        }
        set path [file join [file dirname [dict get $result log]] sizing_${corner}_ron.txt]
        set curves [ossamux::ngspice::columns $path $vectors]

        for {set k 0} {$k < $count} {incr k} {
            set sizes [lindex $candidates $k]
            set pairs {}
            foreach level [dict get $curves scale] value [dict get $curves r_$k] {
                lappend pairs $level $value
            }
            lassign [ossamux::equations::greatest $pairs] level worst
            set on [dict get $found g_on_$k]
            set slope_n [expr {($on - [dict get $found g_weak_n_$k]) / 1e-3}]
            set slope_p [expr {($on - [dict get $found g_weak_p_$k]) / 1e-3}]
            set mismatch [Spread $sizes $on $slope_n $slope_p $body]
            set leaks [dict create]
            foreach part {"" _n _p} {
                lassign [ossamux::equations::greatest [list \
                    low [expr {abs([dict get $found leak_ll${part}_$k])}] \
                    high [expr {abs([dict get $found leak_lh${part}_$k])}]]] - value
                dict set leaks leakage$part $value
            }
            # the input touches the main devices alone
            foreach case {ll lh} {
                set whole [dict get $found leak_${case}_$k]
                set parts [expr {[dict get $found leak_${case}_n_$k] + [dict get $found leak_${case}_p_$k]}]
                if {abs($whole - $parts) > 0.01 * abs($whole) + 1e-15} {
                    set devices [expr {$body eq "rail" ? "main devices" : "main devices, body ties and edge fingers"}]
                    return -code error "sizing at $corner: candidate $k leaks $whole A into its input\
                        but its $devices $parts A"
                }
            }
            set channel [dict get $found c_$k]
            set row [lindex $figures $k]
            dict set row $corner [dict create \
                ron_max   $worst \
                ron_level $level \
                ron_mid   [expr {1.0 / $on}] \
                mismatch  $mismatch \
                leakage   [dict get $leaks leakage] \
                leakage_n [dict get $leaks leakage_n] \
                leakage_p [dict get $leaks leakage_p] \
                channel   $channel \
                out_load  [out_load $channel]]
            if {$body eq "input"} {
                set result [dict get $results bandwidth_${corner}_$k]
                if {[catch {LeastBandwidth [dict get $result figures]} least]} {
                    return -code error "bandwidth of candidate $k at $corner: $least\
                        (see [dict get $result log])"
                }
                lassign $least level bandwidth
                dict set row $corner bandwidth $bandwidth
                dict set row $corner bandwidth_level $level
            }
            lset figures $k $row
        }
    }
    return $figures
}

# Sigma of the Ron difference of two channels, percent, from the slopes of
# the conductance with each gate's drive
proc ::ossamux::sizing::Spread {sizes conductance slope_n slope_p {body rail}} {
    if {$conductance <= 0} {
        return -code error "the switch does not conduct at mid-rail"
    }
    set prefix [Prefix $body]
    set l [dict get $sizes switch_l]
    set squares 0.0
    foreach type {n p} slope [list $slope_n $slope_p] {
        set sigma [ossamux::equations::finger_sigma ${type}fet_01v8 \
            [ossamux::sizes::finger $sizes ${prefix}${type}fet_w ${prefix}${type}fet_fingers] $l \
            [dict get $sizes ${prefix}${type}fet_fingers]]
        set squares [expr {$squares + pow($slope * $sigma, 2)}]
    }
    return [expr {100.0 * sqrt(2.0 * $squares) / $conductance}]
}

# Index of the candidate to keep: the least gate area among those that meet
# every budget, or, if none does, the least worst excess. Of two with equal
# area the one further inside its budgets is kept.
proc ::ossamux::sizing::choose {candidates figures {body rail}} {
    set met {}
    set short {}
    set index 0
    foreach sizes $candidates row $figures {
        set at [at_budgets $row $body]
        set misses [judge $at $body]
        if {[dict size $misses] == 0} {
            lappend met $index [expr {[area $sizes $body] + 1e-6 * [Usage $at $body]}]
        } else {
            lassign [ossamux::equations::greatest $misses] - excess
            lappend short $index $excess
        }
        incr index
    }
    if {[llength $met] > 0} {
        return [lindex [ossamux::equations::least $met] 0]
    }
    return [lindex [ossamux::equations::least $short] 0]
}

# Greatest share of its limit that any figure takes; a lower bound's share
# is the limit over the figure
proc ::ossamux::sizing::Usage {figures {body rail}} {
    set pairs {}
    dict for {name budget} [budgets $body] {
        set value [dict get $figures $name]
        set limit [dict get $budget limit]
        if {[dict get $budget bound] eq "min"} {
            lappend pairs $name [expr {double($limit) / $value}]
        } else {
            lappend pairs $name [expr {double($value) / $limit}]
        }
    }
    return [lindex [ossamux::equations::greatest $pairs] 1]
}

# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

# Proposal, then a fixed number of sweep rounds, each around the best of the
# last. The first round also runs the plan's starting point or, with the
# bodies tied, the sizes chosen in the base file. Returns the proposal, the
# rounds and the sizes kept.
proc ::ossamux::sizing::run {table base folder {workers 0} {body rail}} {
    variable rounds
    variable start
    Prefix $body
    set proposal [propose $table $base $body]
    set finger [dict get [ossamux::equations::params $table tt nfet_01v8] w_um]
    set shares [dict get $proposal dummy_share]

    # With the bodies tied the release-offset study sets the dummies against
    # the pedestal over the input range, so the sweep keeps the sizes file's
    # shares rather than the equations' charge balance.
    if {$body eq "input"} {
        set shares [Shares $base]
    }

    if {$body eq "rail"} {
        set first [dict merge $base $start]
        foreach key {nfet_w pfet_w nfet_dummy_w pfet_dummy_w} {
            dict set first [string map {_w _fingers} $key] \
                [expr {int(round([dict get $first $key] / $finger))}]
        }
    } else {
        set first $base
    }

    set centre [dict get $proposal sizes]
    set history {}
    set number 0
    foreach fraction $rounds {
        incr number
        set pool [candidates $centre $finger $fraction $shares $body]
        if {$number == 1} {
            lappend pool $first
        } elseif {$body eq "input"
                && [Key $centre $body] ni [lmap sizes $pool {Key $sizes $body}]} {
            # the sizes kept so far run again, so that no round ends worse
            lappend pool $centre
        }
        set figures [sweep [file join $folder round_$number] $pool $workers $body]
        set kept [choose $pool $figures $body]
        lappend history [dict create fraction $fraction candidates $pool \
            figures $figures kept $kept]
        set centre [lindex $pool $kept]
    }
    set last [lindex $history end]
    set figures [lindex [dict get $last figures] [dict get $last kept]]
    set first_round [lindex $history 0]
    return [dict create proposal $proposal rounds $history sizes $centre \
        figures $figures misses [judge [at_budgets $figures $body] $body] \
        start $first start_figures [lindex [dict get $first_round figures] end]]
}

# ----------------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------------

# Rewrites the switch rows of a sizes file, the plain or the bulk-switched
# ones, and keeps every other line. The text goes to a temporary file beside
# the target and replaces the target only once the sizes reader takes it.
proc ::ossamux::sizing::write_sizes {source target sizes {body rail}} {
    set prefix [Prefix $body]
    set handle [open $source r]
    set text [read $handle]
    close $handle
    set keys [lmap key {nfet_w nfet_fingers pfet_w pfet_fingers nfet_dummy_w nfet_dummy_fingers
        pfet_dummy_w pfet_dummy_fingers} {string cat $prefix $key}]
    set lines {}
    set seen {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set key ""
        regexp {^\s*(\S+)} $line -> key
        if {$key in $keys} {
            if {![regexp {^(\s*\S+\s+)\S} $line -> lead]} {
                return -code error "$source:$number: row of $key has no value"
            }
            set line "$lead[dict get $sizes $key]"
            lappend seen $key
        }
        lappend lines $line
    }
    foreach key $keys {
        if {$key ni $seen} {
            return -code error "$source has no row for $key"
        }
    }
    file mkdir [file dirname $target]
    set temporary [file join [file dirname $target] .[file tail $target].[pid]]
    if {[catch {
        set handle [open $temporary w]
        puts $handle [join $lines \n]
        close $handle
    } message]} {
        catch {close $handle}
        file delete -- $temporary
        return -code error "$target left as it was: $message"
    }

    # the reader checks the new rows before the target is replaced
    if {[catch {ossamux::sizes::load $temporary} message]} {
        file delete -- $temporary
        return -code error "$target left as it was: [string map [list $temporary "new $target"] $message]"
    }
    if {[catch {file rename -force -- $temporary $target} message]} {
        file delete -- $temporary
        return -code error "$target left as it was: $message"
    }
    return $target
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc ::ossamux::sizing::Title {text mark {over 0}} {
    set rule [string repeat $mark [string length $text]]
    return [expr {$over ? "$rule\n$text\n$rule" : "$text\n$rule"}]
}

# reStructuredText simple table; the first row is the header
proc ::ossamux::sizing::Table {rows} {
    set widths {}
    foreach row $rows {
        set index 0
        foreach cell $row {
            set length [string length $cell]
            if {$index >= [llength $widths]} {
                lappend widths $length
            } elseif {$length > [lindex $widths $index]} {
                lset widths $index $length
            }
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set lines [list $rule]
    set index 0
    foreach row $rows {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines [string trimright [join $cells " "]]
        if {$index == 0} {
            lappend lines $rule
        }
        incr index
    }
    lappend lines $rule
    return [join $lines \n]
}

proc ::ossamux::sizing::Figure {name value} {
    switch -- $name {
        ron_max - ron_mid - ron_cold - ron_hot { return [format %.0f $value] }
        ron_level  { return [format %.2f $value] }
        mismatch   { return [format %.3f $value] }
        leakage    { return [format %.3f [expr {$value * 1e9}]] }
        channel    { return [format %.3f [expr {$value * 1e12}]] }
        out_load   { return [format %.2f [expr {$value * 1e12}]] }
        bandwidth  { return [format %.0f [expr {$value / 1e6}]] }
        bandwidth_hot - bandwidth_cold - least_bandwidth {
            return [format %.1f [expr {$value / 1e6}]]
        }
    }
    return $value
}

proc ::ossamux::sizing::SizeRow {label sizes} {
    return [list $label [dict get $sizes nfet_w] [dict get $sizes nfet_fingers] \
        [dict get $sizes pfet_w] [dict get $sizes pfet_fingers] \
        [dict get $sizes nfet_dummy_w] [dict get $sizes pfet_dummy_w] \
        [format %.2f [area $sizes]]]
}

proc ::ossamux::sizing::CornerRows {figures} {
    set rows {}
    foreach corner [ossamux::models::corners locked] {
        set row [dict get $figures $corner]
        lappend rows [list $corner [Figure ron_max [dict get $row ron_max]] \
            [Figure ron_level [dict get $row ron_level]] [Figure ron_mid [dict get $row ron_mid]] \
            [Figure mismatch [dict get $row mismatch]] [Figure leakage [dict get $row leakage]] \
            [Figure leakage [dict get $row leakage_n]] [Figure leakage [dict get $row leakage_p]] \
            [Figure channel [dict get $row channel]] [Figure out_load [dict get $row out_load]]]
    }
    return $rows
}

# Text of the sizing report. Everything in it comes from one run of the
# tool, so the same inputs give the same text.
proc ::ossamux::sizing::report {result table} {
    variable rounds
    set proposal [dict get $result proposal]
    set sizes [dict get $result sizes]
    set start [dict get $result start]
    set header {Corner {Worst Ron (Ohm)} {at (V)} {Ron 0.9 V (Ohm)} {Mismatch (%)}
        {Leakage (nA)} {nfet (nA)} {pfet (nA)} {Off channel (pF)} {Out load (pF)}}
    set out {}

    lappend out [Title "Switch Sizing" = 1] ""
    lappend out [Title "1 Design" =] ""
    lappend out "The switch is the plain transmission gate (plain_switch), with both bodies on the rails. The hand equations propose its sizes, and an ngspice sweep on the schematic refines them. Every figure in this report, except the plan's own figures quoted in section 4, was made by one run of ``bin/ossamux size``, which reads the fitted table written by ``bin/ossamux fit`` (``lib/ossamux/fit_table.txt``). The report is written by that run and is not edited by hand." ""
    lappend out "The channel length stays at [dict get $sizes switch_l] um, where the off leakage of both devices is small at the drawn finger width, and every finger is [dict get [ossamux::equations::params $table tt nfet_01v8] w_um] um wide. The sizes are judged against the design targets in the following table. Each target is worked at its own corner." ""
    set rows [list {Target Corner Limit Unit Source}]
    dict for {name budget} [budgets] {
        set limit [dict get $budget limit]
        set unit [dict get $budget unit]
        switch -- $unit {
            A { set limit [format %g [expr {$limit * 1e9}]]; set unit nA }
            F { set limit [format %g [expr {$limit * 1e12}]]; set unit pF }
        }
        lappend rows [list $name [dict get $budget corner] $limit $unit [dict get $budget source]]
    }
    lappend out [Table $rows] ""
    lappend out "The load on out is the 1 pF sampling capacitor and the seven channels that stay off, each with its dummies on. The selected channel's own capacitance is not counted. The mismatch is the sigma of the Ron difference of two channels at 0.9 V, from each device's Pelgrom sigma (the kit's coefficients and delvto factors) and the slope of the conductance with the gate drive." ""

    lappend out [Title "2 Proposal" =] ""
    lappend out "The equations take the nfet width from the mismatch target and the pfet width from the worst Ron at ss_cold and ss_hot, in three passes from the starting point of the plan. Each dummy is sized to draw, when it turns on, the channel and overlap charge that its main device gives out at turn-off. That gives dummy shares of [format %.3f [lindex [dict get $proposal dummy_share] 0]] (nfet) and [format %.3f [lindex [dict get $proposal dummy_share] 1]] (pfet), rounded to whole fingers. The proposal is given in the following table." ""
    set size_header {Sizes {nfet W (um)} {nfet fingers} {pfet W (um)} {pfet fingers} {nfet dummy W} {pfet dummy W} {Gate area (um2)}}
    lappend out [Table [list $size_header [SizeRow proposal [dict get $proposal sizes]]]] ""
    lappend out "The following table gives the proposal's figures by the equations (run: the equations of ``bin/ossamux size`` on the fitted table)." ""
    lappend out [Table [concat [list $header] [CornerRows [dict get $proposal figures]]]] ""
    if {[llength [dict get $proposal notes]] > 0} {
        lappend out "The proposal notes: [join [dict get $proposal notes] {; }]." ""
    }
    if {[dict size [dict get $proposal misses]] > 0} {
        lappend out "By the equations the proposal misses [join [dict keys [dict get $proposal misses]] {, }]." ""
    }

    lappend out [Title "3 Sweep" =] ""
    lappend out "The sweep runs [llength $rounds] rounds. Each round puts a three by three grid of main widths around the sizes kept so far, with steps of [join [lmap fraction $rounds {format "%.0f %%" [expr {100 * $fraction}]}] {, }] of the widths (at least one finger pair), and the dummies keep the proposal's shares. One ngspice deck at each corner holds every candidate of the round (job ``sizing_CORNER`` in ``round_N`` of the run folder, ``build/sizing/runs`` by default), and each candidate's netlist is the plain_switch that ``bin/ossamux netlist`` writes, with the diffusion areas and perimeters that layout draws. A round keeps the candidate of least gate area that meets every target, or, when none does, the one whose worst excess is least. The first round also runs the starting point of the plan. The following table gives every candidate with its figures at the targets' corners." ""
    set rows [list {Round Candidate {ron_cold (Ohm)} {ron_hot (Ohm)} {ron_mid (Ohm)} {mismatch (%)} {leakage_n (nA)} {leakage_p (nA)} {out_load (pF)} Kept}]
    set number 0
    foreach round [dict get $result rounds] {
        incr number
        set index 0
        foreach candidate [dict get $round candidates] figures [dict get $round figures] {
            set at [at_budgets $figures]
            set misses [judge $at]
            set mark [expr {$index == [dict get $round kept] ? "kept" : ([dict size $misses] ? "misses" : "")}]
            lappend rows [list $number [Key $candidate] [Figure ron_cold [dict get $at ron_cold]] \
                [Figure ron_hot [dict get $at ron_hot]] [Figure ron_mid [dict get $at ron_mid]] \
                [Figure mismatch [dict get $at mismatch]] [Figure leakage [dict get $at leakage_n]] \
                [Figure leakage [dict get $at leakage_p]] [Figure out_load [dict get $at out_load]] $mark]
            incr index
        }
    }
    lappend out [Table $rows] ""
    lappend out "A candidate is named by its nfet, pfet, nfet dummy and pfet dummy widths in um. \"misses\" marks a candidate that misses a target." ""

    lappend out [Title "4 Refined sizes" =] ""
    lappend out "The sizes kept by the last round are written to ``cells/sizes.txt`` and given in the following table beside the proposal and the starting point of the plan." ""
    lappend out [Table [list $size_header [SizeRow proposal [dict get $proposal sizes]] \
        [SizeRow refined $sizes] [SizeRow "plan start" $start]]] ""
    lappend out "The following table gives the refined sizes' figures at the four corners (run: sweep round [llength $rounds] of ``bin/ossamux size``)." ""
    lappend out [Table [concat [list $header] [CornerRows [dict get $result figures]]]] ""
    set misses [dict get $result misses]
    if {[dict size $misses] == 0} {
        lappend out "The refined sizes meet every target of section 1." ""
    } else {
        lappend out "The refined sizes miss [join [lmap {name excess} $misses {format "%s by %.1f %%" $name [expr {100 * $excess}]}] {, }]." ""
    }
    lappend out "The following table gives the starting point of the plan (nfet 160/0.25, pfet 250/0.25, half-size dummies) under the same decks (run: sweep round 1 of ``bin/ossamux size``)." ""
    lappend out [Table [concat [list $header] [CornerRows [dict get $result start_figures]]]] ""
    lappend out "The plan's own schematic runs of the starting point, in the Ossamux Input Path Architecture, section 1.5, gave a worst Ron of 789 Ohm at ss and 27 C and 259 Ohm at ss and 85 C, a Ron of 124 Ohm and 99 Ohm at 0.9 V at those corners, and a mismatch sigma of 1.12 % over 40 tt_mm samples at nfet 160/0.25 with a pfet of 200/0.25. Those runs had no diffusion areas on the fingers and no high resistance and capacitance files." ""

    lappend out [Title "5 Bandwidth" =] ""
    set rows [list {Corner {Worst Ron, bodies on the rails (Ohm)} {Bandwidth (MHz)} {Worst Ron, bodies tied (Ohm)} {Bandwidth (MHz)}}]
    set l [dict get $sizes switch_l]
    foreach corner {ss_hot ss_cold} {
        set row [dict get $result figures $corner]
        set load [dict get $row out_load]
        lassign [ossamux::equations::greatest [ossamux::equations::curve $table $corner \
            [dict get $sizes nfet_w] [dict get $sizes pfet_w] $l input]] - tied
        lappend rows [list $corner [Figure ron_max [dict get $row ron_max]] \
            [Figure bandwidth [ossamux::equations::bandwidth [dict get $row ron_max] $load]] \
            [Figure ron_max $tied] [Figure bandwidth [ossamux::equations::bandwidth $tied $load]]]
    }
    lappend out "The sizes are not set by the bandwidth row, because the plain gate cannot meet it near 1.0 V at any width (Ossamux Input Path Architecture, section 1.7). The following table gives the first-order bandwidth 1 / (2 pi Ron C) of the refined switch at its worst Ron into the out load of section 4, without the series resistor, which is not drawn yet. The first two columns come from sweep round [llength $rounds]. The last two use the equations with both bodies tied to the input, as the bulk-switched channel will tie them, on the same load." ""
    lappend out [Table $rows] ""
    set under {}
    foreach corner {ss_hot ss_cold} {
        set row [dict get $result figures $corner]
        if {[ossamux::equations::bandwidth [dict get $row ron_max] [dict get $row out_load]] < 100e6} {
            lappend under $corner
        }
    }
    if {[llength $under] > 0} {
        lappend out "With its bodies on the rails the switch alone stays under the 100 MHz row at [join $under { and }], before any series resistor. The bandwidth row stays open in signoff/pending until the bulk-switched channel is built." ""
    } else {
        lappend out "With its bodies on the rails the switch alone reaches the 100 MHz row at both corners, but the series resistor of the pad cell comes on top. The bandwidth row stays open in signoff/pending until the bulk-switched channel is built." ""
    }

    lappend out [Title "6 Limits of the equations" =] ""
    lassign $ossamux::fit::phi_bounds least greatest
    set capped {}
    dict for {corner devices} $table {
        dict for {device row} $devices {
            if {abs([dict get $row phi2_v] - $greatest) < 1e-6} {
                lappend capped "$device at $corner"
            }
        }
    }
    if {[llength $capped] > 0} {
        set cap " The fit searches phi2 from $least to $greatest V, and it ends on the upper bound for [join $capped {, }], so those rows give the best fit within the search rather than a least fit error."
    } else {
        set cap ""
    }
    lappend out "The equations are fitted at one length and one finger width, and refuse any other length. The surface potential term phi2 is a fitted shape parameter, not a physical potential. Where the body effect is nearly linear over the supply, phi2 and the body factor trade off along a flat valley.$cap The load is worked with out at mid-rail only, and the mismatch counts the threshold terms of the kit, which are its only mismatch terms for these devices. ``make check-equations`` compares each equation with a single-device run at one point, the sweep's figures of the sizes file with the equations, and the mismatch with 200 tt_mm samples of single fingers and of two plain_switch cells of the sizes file." ""
    return [join $out \n]
}

# ----------------------------------------------------------------------------
# Report of the run with the bodies tied
# ----------------------------------------------------------------------------

proc ::ossamux::sizing::TiedSizeRow {label sizes} {
    set row [list $label]
    foreach key {nfet_w nfet_fingers pfet_w pfet_fingers nfet_dummy_w nfet_dummy_fingers
            pfet_dummy_w pfet_dummy_fingers} {
        lappend row [dict get $sizes bulk_$key]
    }
    lappend row [format %.2f [area $sizes input]]
    return $row
}

proc ::ossamux::sizing::TiedCornerRows {figures} {
    set rows {}
    foreach corner [ossamux::models::corners locked] {
        set row [dict get $figures $corner]
        lappend rows [list $corner [Figure ron_max [dict get $row ron_max]] \
            [Figure ron_level [dict get $row ron_level]] [Figure ron_mid [dict get $row ron_mid]] \
            [Figure mismatch [dict get $row mismatch]] [Figure leakage [dict get $row leakage]] \
            [Figure leakage [dict get $row leakage_n]] [Figure leakage [dict get $row leakage_p]] \
            [Figure channel [dict get $row channel]] [Figure out_load [dict get $row out_load]] \
            [Figure least_bandwidth [dict get $row bandwidth]] \
            [Figure ron_level [dict get $row bandwidth_level]]]
    }
    return $rows
}

# A target with its figure and limit in the report's units
proc ::ossamux::sizing::Against {name value budget} {
    set limit [dict get $budget limit]
    set bound [expr {[dict get $budget bound] eq "min" ? "at least" : "at most"}]
    switch -- [dict get $budget unit] {
        Hz  { set text [format "%s MHz against %s %g MHz" [Figure $name $value] $bound \
                  [expr {$limit / 1e6}]] }
        A   { set text [format "%.3f nA against %s %g nA" [expr {$value * 1e9}] $bound \
                  [expr {$limit * 1e9}]] }
        F   { set text [format "%.2f pF against %s %g pF" [expr {$value * 1e12}] $bound \
                  [expr {$limit * 1e12}]] }
        %   { set text [format "%.3f %% against %s %g %%" $value $bound $limit] }
        default { set text [format "%.0f %s against %s %g %s" $value [dict get $budget unit] \
                  $bound $limit [dict get $budget unit]] }
    }
    return "$name ($text)"
}

# Sentence on the targets that a set of figures misses, if any
proc ::ossamux::sizing::Misses {label figures} {
    set at [at_budgets $figures input]
    set misses [judge $at input]
    if {[dict size $misses] == 0} {
        return "$label meet every target of section 1."
    }
    set budgets [budgets input]
    set parts [lmap name [dict keys $misses] {Against $name [dict get $at $name] [dict get $budgets $name]}]
    return "$label miss [join $parts {, }]."
}

# Plain words on where the kept and the chosen sizes differ, from the
# figures of the run alone
proc ::ossamux::sizing::Comparison {result} {
    set kept [dict get $result sizes]
    set chosen [dict get $result start]
    if {[Key $kept input] eq [Key $chosen input]} {
        return [list "The kept sizes are the chosen sizes."]
    }
    set budgets [budgets input]
    set kept_figures [dict get $result figures]
    set chosen_figures [dict get $result start_figures]
    set kept_at [at_budgets $kept_figures input]
    set chosen_at [at_budgets $chosen_figures input]
    set kept_misses [judge $kept_at input]
    set chosen_misses [judge $chosen_at input]
    set text {}

    lappend text [format "At ss_cold the kept sizes reach %s MHz and the chosen sizes %s MHz,\
        and at ss_hot %s MHz and %s MHz." \
        [Figure least_bandwidth [dict get $kept_at bandwidth_cold]] \
        [Figure least_bandwidth [dict get $chosen_at bandwidth_cold]] \
        [Figure least_bandwidth [dict get $kept_at bandwidth_hot]] \
        [Figure least_bandwidth [dict get $chosen_at bandwidth_hot]]]

    # targets met by one and missed by the other
    foreach {own other own_at own_misses other_misses} [list chosen kept $chosen_at \
            $chosen_misses $kept_misses kept chosen $kept_at $kept_misses $chosen_misses] {
        set parts {}
        foreach name [dict keys $own_misses] {
            if {![dict exists $other_misses $name]} {
                lappend parts [Against $name [dict get $own_at $name] [dict get $budgets $name]]
            }
        }
        if {[llength $parts] > 0} {
            lappend text "The $own sizes miss [join $parts {, }], which the $other sizes meet."
        }
    }
    if {[dict size $kept_misses] > 0 && [dict size $chosen_misses] > 0} {
        lassign [ossamux::equations::greatest $kept_misses] kept_name kept_excess
        lassign [ossamux::equations::greatest $chosen_misses] chosen_name chosen_excess
        lappend text [format "Neither meets every target. The worst excess is %.1f %% in %s for\
            the kept sizes and %.1f %% in %s for the chosen sizes." \
            [expr {100 * $kept_excess}] $kept_name [expr {100 * $chosen_excess}] $chosen_name]
    } elseif {[dict size $kept_misses] == 0 && [dict size $chosen_misses] == 0} {
        lappend text [format "Both meet every target, with %.2f um2 of gate area for the kept sizes\
            and %.2f um2 for the chosen sizes." [area $kept input] [area $chosen input]]
    }

    # dummies
    lassign [Shares $kept] kept_n kept_p
    lassign [Shares $chosen] chosen_n chosen_p
    if {abs($kept_n - $chosen_n) > 0.01 || abs($kept_p - $chosen_p) > 0.01} {
        lappend text [format "The kept dummies are %.2f (nfet) and %.2f (pfet) of their main\
            widths, from the sizes file's shares rounded to whole fingers, and the chosen dummies\
            %.2f and %.2f. The load on out at ss_hot is %s pF with the kept sizes and %s pF with\
            the chosen sizes." \
            $kept_n $kept_p $chosen_n $chosen_p \
            [Figure out_load [dict get $kept_at out_load]] \
            [Figure out_load [dict get $chosen_at out_load]]]
    }
    # the rule of the rounds, applied to the two
    set better [choose [list $kept $chosen] [list $kept_figures $chosen_figures] input]
    set first [lindex [dict get $result rounds] 0]
    set first_kept [lindex [dict get $first candidates] [dict get $first kept]]
    set later {}
    foreach round [lrange [dict get $result rounds] 1 end] {
        lappend later {*}[lmap sizes [dict get $round candidates] {Key $sizes input}]
    }
    if {$better == 1} {
        set where [expr {[Key $first_kept input] eq [Key $chosen input]
            ? "they were kept in round 1" : "they ran in round 1 only"}]
        if {[Key $chosen input] ni $later} {
            lappend text "By the rule of the rounds the chosen sizes fare better than the kept\
                sizes, yet the sweep does not keep them. [string totitle $where 0 0], but no\
                later round's grid holds them, because each grid steps the main widths in\
                finger pairs and gives the dummies the sizes file's shares, and a round keeps\
                the best of its own candidates only."
        } else {
            lappend text "By the rule of the rounds the chosen sizes fare better than the kept\
                sizes, yet the sweep does not keep them. [string totitle $where 0 0], and a\
                round keeps the best of its own candidates only."
        }
    } elseif {[dict size $kept_misses] == 0 && [dict size $chosen_misses] == 0} {
        lappend text "A round keeps the least gate area among the candidates that meet every\
            target, so the kept sizes are the smaller."
    } elseif {[dict size $kept_misses] > 0} {
        lappend text "A round keeps the least worst excess when no candidate meets every\
            target, so the kept sizes come closer to the targets."
    }

    return $text
}

proc ::ossamux::sizing::Shares {sizes} {
    return [list [expr {double([dict get $sizes bulk_nfet_dummy_w]) / [dict get $sizes bulk_nfet_w]}] \
        [expr {double([dict get $sizes bulk_pfet_dummy_w]) / [dict get $sizes bulk_pfet_w]}]]
}

# Text of the report of the run with the bodies tied. context holds the
# command line of the run and the paths that it read and wrote, as the
# report names them.
proc ::ossamux::sizing::tied_report {result table context} {
    variable rounds
    variable bandwidth_levels
    set command [dict get $context command]
    set run "``$command``"
    set proposal [dict get $result proposal]
    set sizes [dict get $result sizes]
    set chosen [dict get $result start]
    set header {Corner {Worst Ron (Ohm)} {at (V)} {Ron 0.9 V (Ohm)} {Mismatch (%)}
        {Leakage (nA)} {nfet (nA)} {pfet (nA)} {Off channel (pF)} {Out load (pF)}
        {Bandwidth (MHz)} {at (V)}}
    set size_header {Sizes {nfet W (um)} {nfet fingers} {pfet W (um)} {pfet fingers}
        {nfet dummy W (um)} {nfet dummy fingers} {pfet dummy W (um)} {pfet dummy fingers}
        {Gate area (um2)}}
    lassign $bandwidth_levels first_level last_level step
    set out {}

    lappend out [Title "Bulk-Switched Switch Sizing" = 1] ""
    lappend out [Title "1 Design" =] ""
    lappend out "The switch is the bulk-switched transmission gate (tg_switch). While the channel is selected, its body switches tie both main device bodies to the input, and while it is off they hold the bodies on the rails. The hand equations with both bodies tied to the input propose the sizes, and an ngspice sweep of tg_switch and of the whole ossamux on the schematic refines them. Every figure in this report was made by one run of $run, which reads the fitted table ``[dict get $context table]`` and the sizes file ``[dict get $context sizes]``. This report is generated by that run and is not edited by hand." ""
    lappend out "The channel length stays at [dict get $sizes switch_l] um and every finger of the sweep's candidates is [dict get [ossamux::equations::params $table tt nfet_01v8] w_um] um wide. The body switches, the gate driver, the pad cell and the MIM capacitor keep the sizes of the sizes file. The sizes are judged against the design targets in the following table. Each target is worked at its own corner." ""
    set rows [list {Target Corner Bound Limit Unit Source}]
    dict for {name budget} [budgets input] {
        set limit [dict get $budget limit]
        set unit [dict get $budget unit]
        switch -- $unit {
            A  { set limit [format %g [expr {$limit * 1e9}]]; set unit nA }
            F  { set limit [format %g [expr {$limit * 1e12}]]; set unit pF }
            Hz { set limit [format %g [expr {$limit / 1e6}]]; set unit MHz }
        }
        set bound [expr {[dict get $budget bound] eq "min" ? "at least" : "at most"}]
        lappend rows [list $name [dict get $budget corner] $bound $limit $unit [dict get $budget source]]
    }
    lappend out [Table $rows] ""
    lappend out "The Ron, mismatch, leakage and load targets are those of the plain gate's sizing (Switch Sizing, section 1). With the bodies on the input the Ron targets are met with a wide margin, and the switch is set by the bandwidth. The bandwidth budget lets layout parasitics, well capacitance and the body switches take up to half of the schematic figure (Ossamux Input Path Architecture, section 6), so the schematic is held to twice the 100 MHz of the bandwidth and bandwidth_cold rows. The bandwidth is the least -3 dB frequency from an input pin to out." ""
    lappend out "The load on out is the 1 pF sampling capacitor and the seven channels that stay off, each with its dummies on and its bodies on the rails. The mismatch is the sigma of the Ron difference of two channels at 0.9 V, from each device's Pelgrom sigma (the kit's coefficients and delvto factors) and the slope of the conductance with the gate drive, with both bodies on the input. The leakage is the current into the input of an off channel, which reaches the main devices and the body ties." ""

    lappend out [Title "2 Proposal" =] ""
    lassign [dict get $proposal dummy_share] share_n share_p
    lappend out "The equations take the nfet width from the mismatch target at tt and the pfet width from the Ron targets, with both bodies on the input, in three passes from the sizes chosen in the sizes file. Each dummy is sized to draw, when it turns on with its body on the rail, the channel and overlap charge that its main device gives out at turn-off with its body on the input. That gives dummy shares of [format %.3f $share_n] (nfet) and [format %.3f $share_p] (pfet), rounded to whole fingers. The proposal is given in the following table." ""
    lappend out [Table [list $size_header [TiedSizeRow proposal [dict get $proposal sizes]]]] ""
    lappend out "The following table gives the proposal's figures by the equations (run: the equations of $run on the fitted table). The bandwidth here is the first-order 1 / (2 pi Ron C) of the worst Ron into the out load, without the pad cell's series resistor and the selected channel's own capacitance, so it reads high against the sweep's. Its level is that of the worst Ron." ""
    lappend out [Table [concat [list $header] [TiedCornerRows [dict get $proposal figures]]]] ""
    if {[llength [dict get $proposal notes]] > 0} {
        lappend out "The proposal notes: [join [dict get $proposal notes] {; }]." ""
    }
    lappend out [Misses "By the equations the proposed sizes" [dict get $proposal figures]] ""

    lappend out [Title "3 Sweep" =] ""
    lappend out "The sweep runs [llength $rounds] rounds. Each round puts a three by three grid of main widths around the sizes kept so far, with steps of [join [lmap fraction $rounds {format "%.0f %%" [expr {100 * $fraction}]}] {, }] of the widths (at least one finger pair), and the dummies keep the shares of the sizes file ([format %.3f [lindex [Shares $chosen] 0]] nfet, [format %.3f [lindex [Shares $chosen] 1]] pfet), which the release-offset study sets against the pedestal over the input range (Bulk Switching, section 4). The first round also runs the sizes chosen in the sizes file, and each later round runs again the sizes that the round before it kept. A round keeps the candidate of least gate area that meets every target, or, when none does, the one whose worst excess is least. The excess of a figure under a lower bound is the limit over the figure, less one." ""
    lappend out "Each round runs two kinds of deck in ``round_N`` of the run folder ``[dict get $context out]``. One deck at each corner (job ``sizing_CORNER``) holds every candidate's tg_switch as ``bin/ossamux netlist`` writes it, with the diffusion areas and perimeters that layout will draw. In the selected cases ben is high and ben_b low. The Ron over inputs from 0 to 1.8 V and at 0.9 V is read from the current into out, which leaves out the current of the body tie, and the mismatch takes each gate's slope from the same deck. In the off cases ben is low and ben_b high, and the leakage into the input is split into the nfet and pfet sides, each a main device with its body tie. The load is that of an off channel seen from out at 1 MHz." ""
    lappend out "One more deck for each candidate at each corner (job ``bandwidth_CORNER_K``) holds the candidate's whole ossamux netlist, with eight channels, the pad cells with their series resistors and the MIM capacitor. Channel 0 is selected and the other inputs stand at 0.9 V. The deck steps input 0 from [format %.1f [expr {$first_level / 1000.0}]] to [format %.1f [expr {$last_level / 1000.0}]] V in $step mV steps, runs an AC sweep from 1 kHz to 10 GHz at 20 points a decade at each level, and takes the -3 dB frequency against the gain at 1 kHz, as the bandwidth bench does. The least over the levels is the candidate's bandwidth. Every candidate runs the same decks, and no run is bounded by time." ""
    lappend out "The following table gives every candidate with its figures at the targets' corners." ""
    set rows [list {Round Candidate {ron_cold (Ohm)} {ron_hot (Ohm)} {ron_mid (Ohm)} {mismatch (%)}
        {leakage_n (nA)} {leakage_p (nA)} {out_load (pF)} {bandwidth_hot (MHz)} {bandwidth_cold (MHz)} Mark}]
    set number 0
    set levels {}
    set edges 0
    foreach round [dict get $result rounds] {
        incr number
        set index 0
        set count [llength [dict get $round candidates]]
        foreach candidate [dict get $round candidates] figures [dict get $round figures] {
            set at [at_budgets $figures input]
            set misses [judge $at input]
            set marks {}
            if {$number == 1 && $index == $count - 1} {
                lappend marks chosen
            }
            if {$index == [dict get $round kept]} {
                lappend marks kept
            } elseif {[dict size $misses] > 0} {
                lappend marks misses
            }
            lappend rows [list $number [Key $candidate input] [Figure ron_cold [dict get $at ron_cold]] \
                [Figure ron_hot [dict get $at ron_hot]] [Figure ron_mid [dict get $at ron_mid]] \
                [Figure mismatch [dict get $at mismatch]] [Figure leakage [dict get $at leakage_n]] \
                [Figure leakage [dict get $at leakage_p]] [Figure out_load [dict get $at out_load]] \
                [Figure bandwidth_hot [dict get $at bandwidth_hot]] \
                [Figure bandwidth_cold [dict get $at bandwidth_cold]] [join $marks {, }]]
            foreach corner [ossamux::models::corners locked] {
                set level [dict get $figures $corner bandwidth_level]
                lappend levels $level
                if {abs($level * 1000 - $first_level) < 0.5 || abs($level * 1000 - $last_level) < 0.5} {
                    incr edges
                }
            }
            incr index
        }
    }
    lappend out [Table $rows] ""
    lappend out "A candidate is named by its nfet, pfet, nfet dummy and pfet dummy widths in um. \"chosen\" marks the sizes chosen in the sizes file, \"kept\" the candidate that its round keeps and \"misses\" a candidate that misses a target." ""
    set levels [lsort -real $levels]
    if {$edges == 0} {
        lappend out "In every bandwidth deck the least lies inside the stepped range, at [format %.2f [lindex $levels 0]] to [format %.2f [lindex $levels end]] V." ""
    } else {
        lappend out "In $edges of the bandwidth decks the least lies at an end of the stepped range, so the least over all inputs may lie outside it." ""
    }

    lappend out [Title "4 Kept and chosen sizes" =] ""
    lappend out "The sizes kept by the last round are written to ``[dict get $context write]``, and never to ``cells/sizes.txt``, whose bulk-switched rows are set by hand. They are given in the following table beside the proposal and the sizes chosen in the sizes file." ""
    lappend out [Table [list $size_header [TiedSizeRow proposal [dict get $proposal sizes]] \
        [TiedSizeRow kept $sizes] [TiedSizeRow chosen $chosen]]] ""
    lappend out "The following table gives the kept sizes' figures at the four corners (run: sweep round [llength $rounds] of $run)." ""
    lappend out [Table [concat [list $header] [TiedCornerRows [dict get $result figures]]]] ""
    lappend out [Misses "The kept sizes" [dict get $result figures]] ""
    lappend out "The following table gives the chosen sizes' figures at the four corners (run: sweep round 1 of $run)." ""
    lappend out [Table [concat [list $header] [TiedCornerRows [dict get $result start_figures]]]] ""
    lappend out [Misses "The chosen sizes" [dict get $result start_figures]] ""
    lappend out [join [Comparison $result] " "] ""

    lappend out [Title "5 Limits of the run" =] ""
    lappend out "The netlists are schematics with the drawn diffusion geometry. They hold no wiring, no well capacitance and no layout parasitics, for which the bandwidth targets hold half of the schematic figure back. The bandwidth decks select channel 0 only, because the eight schematic channels are equal, and step its input over the range given in section 3 only. The sign-off bandwidth bench covers every channel and the whole input range. The dummies keep the shares of the sizes file, and no pedestal bench was run in this sweep. The mismatch counts the threshold terms of the kit, which are its only mismatch terms for these devices, and was not run as Monte Carlo." ""
    return [join $out \n]
}

# ----------------------------------------------------------------------------
# Command line of the run with the bodies tied
# ----------------------------------------------------------------------------

# Runs "size -body input" with its options and returns the exit status.
# program is the path of the command as called, for the report.
proc ::ossamux::sizing::command_line {root program words} {
    set options [dict create -body "" -workers 0 \
        -sizes [file join $root cells sizes.txt] \
        -table [file join $root lib ossamux fit_table.txt] \
        -write [file join $root build sizing_bulk sizes.txt] \
        -report [file join $root doc reports sizing_bulk.rst] \
        -out [file join $root build sizing_bulk runs]]
    if {[llength $words] % 2} {
        puts stderr "ossamux: options come in pairs: $words"
        return 2
    }
    foreach {key value} $words {
        if {![dict exists $options $key]} {
            puts stderr "ossamux: unknown option '$key'"
            return 2
        }
        dict set options $key $value
    }
    if {[dict get $options -body] ne "input"} {
        puts stderr "ossamux: -body must be input, not '[dict get $options -body]'"
        return 2
    }

    # the bulk-switched rows of the committed sizes file are set by hand
    set target [file normalize [dict get $options -write]]
    foreach path [list [dict get $options -sizes] [file join $root cells sizes.txt]] {
        if {$target eq [file normalize $path]} {
            puts stderr "ossamux: the run with the bodies tied must not write its sizes to $path"
            return 2
        }
    }

    set context [dict create command [Command $root $program $words]]
    foreach key {table sizes write out} {
        dict set context $key [Relative $root [dict get $options -$key]]
    }
    if {[catch {
        set table [ossamux::equations::read_table [dict get $options -table]]
        set base [ossamux::sizes::load [dict get $options -sizes]]
        foreach folder [glob -nocomplain -type d -directory [dict get $options -out] round_*] {
            file delete -force $folder
        }
        set result [run $table $base [dict get $options -out] [dict get $options -workers] input]
        set text [tied_report $result $table $context]
        write_sizes [dict get $options -sizes] [dict get $options -write] [dict get $result sizes] input
        file mkdir [file dirname [dict get $options -report]]
        set handle [open [dict get $options -report] w]
        puts -nonewline $handle $text
        close $handle
    } message]} {
        puts stderr "ossamux: $message"
        return 1
    }

    puts "proposal [Key [dict get $result proposal sizes] input]"
    set number 0
    foreach round [dict get $result rounds] {
        incr number
        puts "round $number kept [Key [lindex [dict get $round candidates] [dict get $round kept]] input]"
    }
    dict for {name value} [at_budgets [dict get $result figures] input] {
        puts [format "%-14s %12.5g" $name $value]
    }
    set misses [dict get $result misses]
    if {[dict size $misses] > 0} {
        puts "unmet: [dict keys $misses]"
    }
    puts "sizes in [dict get $options -write], report in [dict get $options -report]"
    return 0
}

# The command as the report names it, paths under the checkout relative
proc ::ossamux::sizing::Command {root program words} {
    return [join [concat [list [Relative $root $program] size] \
        [lmap word $words {Relative $root $word}]]]
}

proc ::ossamux::sizing::Relative {root path} {
    set root [file normalize $root]
    if {[file pathtype $path] ne "relative"} {
        set path [file normalize $path]
    }
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

package provide ossamux::sizing 0.1
