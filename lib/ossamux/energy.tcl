# ----------------------------------------------------------------------------
# energy.tcl    Supply energy of a select change by branch
# ----------------------------------------------------------------------------

package require ossamux::models
package require ossamux::sizes
package require ossamux::equations
package require ossamux::bench

namespace eval ::ossamux::energy {
    namespace export copy hand judge run

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    variable corner  tt
    variable level   0.9
    # 0 takes OSSAMUX_WORKERS or one worker a core, as mc and bench do
    variable workers 0

    # subckt       device       branch
    variable branches {
        gate_driver  xp_en        phases
        gate_driver  xp_en_b      phases
        gate_driver  xp_ben       body_phases
        gate_driver  xp_ben_b     body_phases
        gate_driver  xp_inv1      delay
        gate_driver  xp_inv2      delay
        gate_driver  xp_pass      delay
        gate_driver  xn_pass      delay
        gate_driver  xp_buf2      delay
        tg_switch    xp_rail      wells
        tg_switch    xp_dummy     fixed
        tg_switch    xp_edge      fixed
        tg_switch    xp_edge_in   fixed
    }

    # subckt       device       net    meter
    variable meters {
        tg_switch    xn_tie       in     ntie
        tg_switch    xp_tie       in     ptie
        tg_switch    xn_rail      vss    nrail
    }

    # The branches hold every device on vdd, so their sum may differ from
    # the supply's integral only by the pad diodes and rounding. The copy
    # adds ammeters alone, so its total is the bench's.
    variable tolerance_sum    0.02
    variable tolerance_bench  0.02

    # The old channel's wells leave the input with its main devices off and
    # the new channel's reach it with them on, so the two charges of a well
    # differ by the main device's gate-to-body share. A factor of 2 either
    # way lies outside.
    variable tolerance_well   0.4

    variable names {
        e_total_pj e_phases_pj e_body_phases_pj e_delay_pj e_wells_pj e_fixed_pj
        q_new_ntie_fc q_new_ptie_fc q_new_nrail_fc q_new_prail_fc
        q_old_ntie_fc q_old_ptie_fc q_old_nrail_fc q_old_prail_fc
    }
}

# ----------------------------------------------------------------------------
# Netlist copy
# ----------------------------------------------------------------------------

# Copy of a netlist in which each listed device reaches vdd through the
# ammeter of its branch, and each metered net through an ammeter of its
# own, inside its subckt. A device of those subckts on vdd that no branch
# lists, a listed device that is missing and a subckt left open fail.
proc ::ossamux::energy::copy {text} {
    variable branches
    variable meters

    set wanted [dict create]
    foreach {cell device branch} $branches {
        dict set wanted $cell $device [list vdd vdd_$branch vbranch_$branch]
    }
    foreach {cell device net meter} $meters {
        if {[dict exists $wanted $cell $device]} {
            return -code error "$device in $cell is listed twice"
        }
        dict set wanted $cell $device [list $net ${net}_$meter vmeter_$meter]
    }

    set lines {}
    set cell ""
    set found [dict create]
    set added {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set word [string tolower [lindex $words 0]]
        if {$word eq ".subckt"} {
            if {$cell ne ""} {
                return -code error "line $number: subckt [lindex $words 1] opens inside $cell"
            }
            set cell [lindex $words 1]
            set added {}
            lappend lines $line
            continue
        }
        if {$word eq ".ends"} {
            if {$cell eq ""} {
                return -code error "line $number: .ends outside a subckt"
            }
            foreach ammeter $added {
                lappend lines $ammeter
            }
            set cell ""
            lappend lines $line
            continue
        }
        if {$cell eq "" || ![dict exists $wanted $cell] || [string index $word 0] ne "x"} {
            lappend lines $line
            continue
        }

        set device [lindex $words 0]
        set terminals [lrange $words 1 4]
        if {![dict exists $wanted $cell $device]} {
            if {"vdd" in $terminals} {
                return -code error "line $number: $device in $cell is on vdd and no branch lists it"
            }
            lappend lines $line
            continue
        }
        lassign [dict get $wanted $cell $device] net metered ammeter
        if {$net ni $terminals} {
            return -code error "line $number: $device in $cell does not touch $net"
        }
        set renamed {}
        foreach terminal $terminals {
            lappend renamed [expr {$terminal eq $net ? $metered : $terminal}]
        }
        set entry "$ammeter $net $metered 0"
        if {$entry ni $added} {
            lappend added $entry
        }
        dict set found $cell $device 1
        lappend lines [join [concat [list $device] $renamed [lrange $words 5 end]] " "]
    }
    if {$cell ne ""} {
        return -code error "subckt $cell has no .ends"
    }
    dict for {cell devices} $wanted {
        foreach device [dict keys $devices] {
            if {![dict exists $found $cell $device]} {
                return -code error "$device in $cell is listed but not in the netlist"
            }
        }
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

# Bounds of the energy that the rising gate phases draw at one select
# change, in J. The new channel's en charges its main nfet and its pfet
# dummies, and the old channel's en_b its main pfet and its nfet dummies,
# all from vdd. The lower bound takes the channel and overlap charge at the
# input level alone, which leaves out the depletion charge under each gate.
# The upper bound takes the whole oxide and both overlaps over the supply.
proc ::ossamux::energy::hand {table corner sizes level} {
    set vdd [dict get [ossamux::models::corner $corner] vdd]
    set l [dict get $sizes switch_l]
    set lower 0.0
    set upper 0.0
    foreach {device width body} [list \
            nfet_01v8 [dict get $sizes bulk_nfet_w] input \
            pfet_01v8 [dict get $sizes bulk_pfet_dummy_w] rail \
            pfet_01v8 [dict get $sizes bulk_pfet_w] input \
            nfet_01v8 [dict get $sizes bulk_nfet_dummy_w] rail] {
        set q [ossamux::equations::charge $table $corner $device $level $width $l $body]
        set lower [expr {$lower + abs([dict get $q total])}]
        set params [ossamux::equations::params $table $corner $device]
        set gate [expr {([dict get $params cox_ff_um2] * $width * $l
            + 2.0 * [dict get $params cov_ff_um] * $width) * 1e-15}]
        set upper [expr {$upper + $gate * $vdd}]
    }
    return [dict create lower [expr {$vdd * $lower}] upper [expr {$vdd * $upper}]]
}

# ----------------------------------------------------------------------------
# Judge
# ----------------------------------------------------------------------------

# Rows and failures of one run: the branches against the whole supply, the
# whole supply against the bench, each well's charge from the pin against
# the old channel's charge into the same well from its rail, and the gate
# phases between the hand bounds, in pJ.
proc ::ossamux::energy::judge {figures bench_pj lower_pj upper_pj} {
    variable names
    variable tolerance_sum
    variable tolerance_bench
    variable tolerance_well

    set values [ossamux::bench::values $figures $names]
    dict with values {}
    set sum [expr {$e_phases_pj + $e_body_phases_pj + $e_delay_pj + $e_wells_pj + $e_fixed_pj}]

    # compared term   measured   expected   tolerance
    set checks [list \
        "branches against the supply"       $sum               $e_total_pj       $tolerance_sum \
        "supply against the energy bench"   $e_total_pj        $bench_pj         $tolerance_bench \
        "n-well from the pin, new channel"  $q_new_ntie_fc     [expr {-$q_old_nrail_fc}] $tolerance_well \
        "p-well from the pin, new channel"  $q_new_ptie_fc     [expr {-$q_old_prail_fc}] $tolerance_well]

    set rows {}
    set failures {}
    foreach {term measured expected tolerance} $checks {
        set result [ossamux::bench::compare $measured $expected $tolerance]
        set verdict [dict get $result verdict]
        lappend rows [format "%-36s %12.5g %12.5g %8.4f %6.2f  %s" $term $measured $expected \
            [dict get $result ratio] $tolerance $verdict]
        if {$verdict ne "pass"} {
            lappend failures $term
        }
    }

    foreach {name value} [list lower $lower_pj upper $upper_pj] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
            return -code error "hand $name bound '$value' is not a number above 0"
        }
    }
    if {$lower_pj >= $upper_pj} {
        return -code error "hand lower bound $lower_pj is not below the upper bound $upper_pj"
    }
    set verdict [expr {$e_phases_pj >= $lower_pj && $e_phases_pj <= $upper_pj ? "pass" : "FAIL"}]
    lappend rows [format "%-36s %12.5g %5.3g to %-5.3g %15s  %s" "gate phases between the hand bounds" \
        $e_phases_pj $lower_pj $upper_pj "" $verdict]
    if {$verdict ne "pass"} {
        lappend failures "gate phases between the hand bounds"
    }
    return [dict create rows $rows failures $failures sum $sum values $values]
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# The branch copy and the energy bench at one corner, side by side, and
# the verdict. Writes the copy and a table into folder.
proc ::ossamux::energy::run {folder args} {
    variable root
    variable corner
    variable level
    variable workers
    variable names

    set options [dict create -workers $workers \
        -netlist [file join $root build cells ossamux.spice] \
        -sizes [file join $root cells sizes.txt] \
        -table [file join $root lib ossamux fit_table.txt]]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            return -code error "unknown option '$key', known: [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    set netlist [dict get $options -netlist]
    if {![file readable $netlist]} {
        return -code error "netlist $netlist cannot be read"
    }
    file mkdir $folder
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    set metered [file join $folder ossamux_branches.spice]
    set handle [open $metered w]
    puts $handle [copy $text]
    close $handle

    set jobs {}
    foreach {name bench netlists} [list \
            branches [file join $root benches energy_branches.sp] [list $metered] \
            bench    [file join $root benches energy.sp]          [list $netlist]] {
        lappend jobs ${name}_$corner [ossamux::deck::text [ossamux::deck::bench $bench] \
            -corner $corner -netlists $netlists]
    }
    set results [ossamux::ngspice::run $folder $jobs -workers [dict get $options -workers]]
    set figures [dict get [dict get $results branches_$corner] figures]
    set bench_pj [dict get [ossamux::bench::values \
        [dict get [dict get $results bench_$corner] figures] energy_pj] energy_pj]

    set table [ossamux::equations::read_table [dict get $options -table]]
    set sizes [ossamux::sizes::load [dict get $options -sizes]]
    set hand [hand $table $corner $sizes $level]
    set lower_pj [expr {[dict get $hand lower] * 1e12}]
    set upper_pj [expr {[dict get $hand upper] * 1e12}]
    set verdict [judge $figures $bench_pj $lower_pj $upper_pj]

    set lines [list "energy of the change from channel 0 to 1 at $corner, pJ and fC"]
    dict for {name value} [dict get $verdict values] {
        lappend lines [format "%-20s %12.5g" $name $value]
    }
    lappend lines [format "%-20s %12.5g" e_branch_sum_pj [dict get $verdict sum]]
    lappend lines [format "%-20s %12.5g" e_bench_pj $bench_pj]
    lappend lines [format "%-20s %12.5g" e_hand_lower_pj $lower_pj]
    lappend lines [format "%-20s %12.5g" e_hand_upper_pj $upper_pj]
    lappend lines "" [format "%-36s %12s %12s %8s %6s  %s" compared measured expected ratio band verdict]
    lappend lines {*}[dict get $verdict rows]
    set handle [open [file join $folder energy.txt] w]
    puts $handle [join $lines \n]
    close $handle
    dict set verdict lines $lines
    return $verdict
}

package provide ossamux::energy 0.1
