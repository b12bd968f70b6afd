# ----------------------------------------------------------------------------
# sizing_bulk.test    Sizing of the bulk-switched channel, bodies tied
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::sizing

set cases [file join $root tests cases]
set scratch [file join $root build test sizing_bulk]
file delete -force $scratch
file mkdir $scratch

set table [ossamux::equations::read_table [file join $root lib ossamux fit_table.txt]]
set base [ossamux::sizes::load [file join $root tests cases sizes_small.txt]]
set bulk_keys {bulk_nfet_w bulk_nfet_fingers bulk_pfet_w bulk_pfet_fingers bulk_nfet_dummy_w
    bulk_nfet_dummy_fingers bulk_pfet_dummy_w bulk_pfet_dummy_fingers}
set plain_keys {nfet_w nfet_fingers pfet_w pfet_fingers nfet_dummy_w nfet_dummy_fingers
    pfet_dummy_w pfet_dummy_fingers}

# Target figures at half the upper limits and twice the lower ones
proc passing {} {
    set result [dict create]
    dict for {name budget} [ossamux::sizing::budgets input] {
        set scale [expr {[dict get $budget bound] eq "min" ? 2.0 : 0.5}]
        dict set result $name [expr {[dict get $budget limit] * $scale}]
    }
    return $result
}

# One candidate's figures by corner, with target figures replaced
proc figures {args} {
    set row {ron_max 140.0 ron_level 1.12 ron_mid 60.0 mismatch 0.6 leakage 1.1e-10
        leakage_n 1e-10 leakage_p 1e-11 channel 3e-13 out_load 3.1e-12
        bandwidth 250e6 bandwidth_level 1.13}
    set result [dict create]
    foreach corner {tt ss_hot ss_cold ff_hot} {
        dict set result $corner $row
    }
    foreach {name value} $args {
        set corner [dict get [ossamux::sizing::budgets input] $name corner]
        dict set result $corner [dict get $ossamux::sizing::figure_keys $name] $value
    }
    return $result
}

proc bulk {nfet pfet {nfet_dummy 40} {pfet_dummy 65}} {
    global base
    ossamux::sizing::resize $base 5 $nfet $pfet $nfet_dummy $pfet_dummy input
}

proc widths {candidates} {
    lmap sizes $candidates {format %s/%s [dict get $sizes bulk_nfet_w] [dict get $sizes bulk_pfet_w]}
}

proc lines {path} {
    set handle [open $path r]
    set result [split [read -nonewline $handle] \n]
    close $handle
    return $result
}

# A finished run of three rounds: round 1 holds a grid point and the chosen
# sizes, and the later rounds hold the kept sizes alone.
proc result {kept kept_figures chosen chosen_figures {first_kept 0}} {
    global base
    set proposal [dict create sizes [bulk 30 20 20 15] figures [figures] misses {} notes {} \
        dummy_share {0.616 0.684}]
    set grid [bulk 40 20 25 15]
    set rounds [list [dict create fraction 0.2 candidates [list $grid $chosen] \
        figures [list [figures bandwidth_cold 120e6] $chosen_figures] kept $first_kept]]
    foreach fraction {0.1 0.05} {
        lappend rounds [dict create fraction $fraction candidates [list $kept] \
            figures [list $kept_figures] kept 0]
    }
    return [dict create proposal $proposal rounds $rounds sizes $kept figures $kept_figures \
        misses [ossamux::sizing::judge [ossamux::sizing::at_budgets $kept_figures input] input] \
        start $chosen start_figures $chosen_figures]
}

set context [dict create command "bin/ossamux size -body input -workers 3" \
    table lib/ossamux/fit_table.txt sizes cells/sizes.txt write build/sizing_bulk/sizes.txt \
    out build/sizing_bulk/runs]

# The proposal takes seconds, so it is made once and kept.
proc proposal {} {
    global table base kept
    if {![info exists kept]} {
        set kept [ossamux::sizing::propose $table $base input]
    }
    return $kept
}

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

test sizing_bulk-1.1 {the run with the bodies tied adds two lower bounds on the bandwidth} -body {
    set result {}
    dict for {name budget} [ossamux::sizing::budgets input] {
        lappend result $name [dict get $budget corner] [dict get $budget bound] [dict get $budget limit]
    }
    set result
} -result {ron_cold ss_cold max 900 ron_hot ss_hot max 900 ron_mid tt max 450 mismatch tt max 1.2 leakage_n ff_hot max 1.2e-9 leakage_p ff_hot max 0.5e-9 out_load ss_hot max 6.5e-12 bandwidth_hot ss_hot min 200e6 bandwidth_cold ss_cold min 200e6}

test sizing_bulk-1.2 {the plain run keeps its seven upper bounds} -body {
    set result {}
    dict for {name budget} [ossamux::sizing::budgets] {
        lappend result $name [dict get $budget bound]
    }
    set result
} -result {ron_cold max ron_hot max ron_mid max mismatch max leakage_n max leakage_p max out_load max}

test sizing_bulk-1.3 {each bandwidth target carries its unit and source} -body {
    lmap name {bandwidth_hot bandwidth_cold} {
        set budget [dict get [ossamux::sizing::budgets input] $name]
        list [dict get $budget unit] [expr {[string length [dict get $budget source]] > 0}]
    }
} -result {{Hz 1} {Hz 1}}

test sizing_bulk-1.4 {a body other than rail or input fails} -body {
    ossamux::sizing::budgets well
} -returnCodes error -result {body must be rail or input, not 'well'}

# ----------------------------------------------------------------------------
# Judging figures
# ----------------------------------------------------------------------------

test sizing_bulk-2.1 {figures inside every target pass} -body {
    ossamux::sizing::judge [passing] input
} -result {}

set number 1
dict for {name budget} [ossamux::sizing::budgets input] {
    set limit [dict get $budget limit]
    set sign [expr {[dict get $budget bound] eq "min" ? -1.0 : 1.0}]
    incr number
    test sizing_bulk-2.$number "$name just past its limit is a miss with its excess" -body {
        set value [expr {$limit * (1.0 + $sign * 1e-6)}]
        set misses [ossamux::sizing::judge [dict replace [passing] $name $value] input]
        list [dict keys $misses] [format %.4f [expr {[dict get $misses $name] * 1e6}]]
    } -result [list $name 1.0000]
    incr number
    test sizing_bulk-2.$number "$name just inside its limit passes" -body {
        ossamux::sizing::judge [dict replace [passing] $name [expr {$limit * (1.0 - $sign * 1e-6)}]] input
    } -result {}
}

test sizing_bulk-2.30 {a bandwidth at its limit passes} -body {
    ossamux::sizing::judge [dict replace [passing] bandwidth_cold 200e6] input
} -result {}

test sizing_bulk-2.31 {the shortfall of a lower bound is the limit over the figure, less one} -body {
    format %.4f [dict get [ossamux::sizing::judge [dict replace [passing] bandwidth_hot 160e6] input] \
        bandwidth_hot]
} -result 0.2500

test sizing_bulk-2.32 {a bandwidth of 0 fails} -body {
    ossamux::sizing::judge [dict replace [passing] bandwidth_cold 0] input
} -returnCodes error -result {figure bandwidth_cold is 0}

test sizing_bulk-2.33 {a bandwidth below 0 fails} -body {
    ossamux::sizing::judge [dict replace [passing] bandwidth_hot -1e8] input
} -returnCodes error -result {figure bandwidth_hot is below 0: -1e8}

test sizing_bulk-2.34 {a missing bandwidth fails} -body {
    ossamux::sizing::judge [dict remove [passing] bandwidth_cold] input
} -returnCodes error -result {figure bandwidth_cold is missing}

test sizing_bulk-2.35 {a bandwidth that is not a number fails} -body {
    ossamux::sizing::judge [dict replace [passing] bandwidth_hot fast] input
} -returnCodes error -result {figure bandwidth_hot is not a number: 'fast'}

test sizing_bulk-2.36 {the plain run passes over a bandwidth figure} -body {
    ossamux::sizing::judge [dict remove [passing] bandwidth_hot bandwidth_cold]
} -result {}

test sizing_bulk-2.37 {each bandwidth target is read at its own corner} -body {
    ossamux::sizing::at_budgets [dict replace [figures bandwidth_hot 210e6 bandwidth_cold 190e6] \
        tt [dict replace [dict get [figures] tt] bandwidth 1e6]] input
} -result {ron_cold 140.0 ron_hot 140.0 ron_mid 60.0 mismatch 0.6 leakage_n 1e-10 leakage_p 1e-11 out_load 3.1e-12 bandwidth_hot 210e6 bandwidth_cold 190e6}

test sizing_bulk-2.38 {figures without a bandwidth fail with the bodies tied} -body {
    set figures [figures]
    dict unset figures ss_cold bandwidth
    ossamux::sizing::at_budgets $figures input
} -returnCodes error -result {figure bandwidth at ss_cold is missing}

test sizing_bulk-2.39 {figures without a corner fail} -body {
    ossamux::sizing::at_budgets [dict remove [figures] ss_hot] input
} -returnCodes error -result {figures at ss_hot are missing}

# ----------------------------------------------------------------------------
# Sizes of the bulk-switched rows
# ----------------------------------------------------------------------------

test sizing_bulk-3.1 {main widths round up to finger pairs on the bulk rows} -body {
    set sizes [bulk 81 121 40 62.5]
    dict get [dict filter $sizes key bulk_*]
} -result {bulk_nfet_w 90 bulk_nfet_fingers 18 bulk_pfet_w 130 bulk_pfet_fingers 26 bulk_nfet_dummy_w 40 bulk_nfet_dummy_fingers 8 bulk_pfet_dummy_w 65 bulk_pfet_dummy_fingers 13}

test sizing_bulk-3.2 {the plain rows and every other size are kept} -body {
    set sizes [bulk 81 121 40 62.5]
    expr {[dict remove $sizes {*}$bulk_keys] eq [dict remove $base {*}$bulk_keys]}
} -result 1

test sizing_bulk-3.3 {name and gate area of the bulk rows} -body {
    set sizes [bulk 80 130 50 90]
    list [ossamux::sizing::Key $sizes input] [ossamux::sizing::area $sizes input] \
        [ossamux::sizing::Key $base input] [ossamux::sizing::area $base input]
} -result {80/130/50/90 87.5 80/125/40/62.5 76.875}

test sizing_bulk-3.4 {a grid around the centre on the bulk rows} -body {
    widths [ossamux::sizing::candidates [bulk 80 130] 5 0.1 {0.6 0.7} input]
} -result {70/120 70/130 70/140 80/120 80/130 80/140 90/120 90/130 90/140}

test sizing_bulk-3.5 {the grid's dummies keep their shares} -body {
    lmap sizes [ossamux::sizing::candidates [bulk 80 130] 5 0.1 {0.6 0.7} input] {
        format %s/%s [dict get $sizes bulk_nfet_dummy_w] [dict get $sizes bulk_pfet_dummy_w]
    }
} -result {40/85 40/90 40/100 50/85 50/90 50/100 55/85 55/90 55/100}

test sizing_bulk-3.6 {a grid around the chosen sizes leaves the plain rows alone} -body {
    set keys [lsort -unique [concat {*}[lmap sizes \
        [ossamux::sizing::candidates $base 5 0.2 {0.5 0.5} input] {
            expr {[dict remove $sizes {*}$bulk_keys] eq [dict remove $base {*}$bulk_keys]}}]]]
} -result 1

# ----------------------------------------------------------------------------
# Choosing
# ----------------------------------------------------------------------------

set small [bulk 70 120]
set large [bulk 90 140]

test sizing_bulk-4.1 {of two that meet every target the smaller is kept, smaller first} -body {
    ossamux::sizing::choose [list $small $large] [list [figures] [figures]] input
} -result 0

test sizing_bulk-4.2 {of two that meet every target the smaller is kept, smaller last} -body {
    ossamux::sizing::choose [list $large $small] [list [figures] [figures]] input
} -result 1

test sizing_bulk-4.3 {one that meets every target beats a smaller one under a bandwidth target} -body {
    list [ossamux::sizing::choose [list $small $large] \
            [list [figures bandwidth_cold 199e6] [figures]] input] \
        [ossamux::sizing::choose [list $large $small] \
            [list [figures] [figures bandwidth_hot 199e6]] input]
} -result {1 0}

test sizing_bulk-4.4 {with none met the greater bandwidth is kept, greater first} -body {
    ossamux::sizing::choose [list $large $small] \
        [list [figures bandwidth_cold 190e6] [figures bandwidth_cold 180e6]] input
} -result 0

test sizing_bulk-4.5 {with none met the greater bandwidth is kept, greater last} -body {
    ossamux::sizing::choose [list $large $small] \
        [list [figures bandwidth_cold 180e6] [figures bandwidth_cold 190e6]] input
} -result 1

test sizing_bulk-4.6 {a bandwidth shortfall and an upper excess weigh alike, in both orders} -body {
    # 200 / 180 - 1 = 11.1 % against 1008 / 900 - 1 = 12 %
    list [ossamux::sizing::choose [list $small $large] \
            [list [figures bandwidth_cold 180e6] [figures ron_cold 1008.0]] input] \
        [ossamux::sizing::choose [list $small $large] \
            [list [figures ron_cold 1008.0] [figures bandwidth_cold 180e6]] input]
} -result {0 1}

test sizing_bulk-4.7 {the share of a lower bound is the limit over the figure, in both orders} -body {
    set low [ossamux::sizing::at_budgets [figures bandwidth_hot 250e6 ron_cold 810.0] input]
    set high [ossamux::sizing::at_budgets [figures bandwidth_hot 200e6 ron_cold 450.0] input]
    list [format %.6f [ossamux::sizing::Usage $low input]] [format %.6f [ossamux::sizing::Usage $high input]]
} -result {0.900000 1.000000}

test sizing_bulk-4.8 {of equal areas the one further inside its targets is kept, in both orders} -body {
    set other [bulk 80 110]
    list [ossamux::sizing::choose [list $other $small] \
            [list [figures bandwidth_cold 230e6] [figures bandwidth_cold 210e6]] input] \
        [ossamux::sizing::choose [list $other $small] \
            [list [figures bandwidth_cold 210e6] [figures bandwidth_cold 230e6]] input]
} -result {0 1}

# ----------------------------------------------------------------------------
# Sweep decks
# ----------------------------------------------------------------------------

test sizing_bulk-5.1 {the sweep deck holds each tg_switch with its cases} -body {
    set body [dict get [ossamux::sizing::TiedBench tt [list $small $large]] body]
    set found {}
    foreach index {0 1} {
        lappend found [llength [lsearch -all $body ".subckt tg_$index in out en en_b ben ben_b vdd vss"]]
        foreach case {xon xweak_n xweak_p xll xlh xc} {
            lappend found [llength [lsearch -all $body "${case}_$index *"]]
        }
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test sizing_bulk-5.11 {an odd pfet count puts its edge finger on in into the pfet side's leakage} -body {
    set body [dict get [ossamux::sizing::TiedBench tt [list $base [bulk 80 130 40 65]]] body]
    list [llength [lsearch -all -regexp $body {^xll_p_0_edge +ll_p_0 +vdd +ll_p_0 +vdd }]] \
        [llength [lsearch -all -regexp $body {^x(ll|lh)_._1_edge }]]
} -result {1 0}

test sizing_bulk-5.2 {selected cases raise ben and lower ben_b, off cases the reverse} -body {
    set body [dict get [ossamux::sizing::TiedBench tt [list $small]] body]
    lmap name {xon_0 xweak_n_0 xweak_p_0 xll_0 xlh_0 xc_0} {lsearch -inline $body "$name *"}
} -result {{xon_0 in oon_0 vdd 0 vdd 0 vdd 0 tg_0} {xweak_n_0 in oweak_n_0 weak_n 0 vdd 0 vdd 0 tg_0} {xweak_p_0 in oweak_p_0 vdd weak_p vdd 0 vdd 0 tg_0} {xll_0 ll_0 high 0 vdd 0 vdd vdd 0 tg_0} {xlh_0 lh_0 low 0 vdd 0 vdd vdd 0 tg_0} {xc_0 half c_0 0 vdd 0 vdd vdd 0 tg_0}}

test sizing_bulk-5.3 {the Ron is read from the current into out, not from the input source} -body {
    set bench [ossamux::sizing::TiedBench ss_cold [list $small]]
    list [lsearch -inline [dict get $bench body] "eon_0 *"] [lsearch -inline [dict get $bench body] "von_0 *"] \
        [lsearch -inline [dict get $bench control] "let r_0 *"] \
        [lsearch -inline [dict get $bench control] "let g_on_0 *"]
} -result {{eon_0 oon_0 xon_0 in 0 1} {von_0 xon_0 0 dc -1m} {let r_0 = 1m / i(von_0)} {let g_on_0 = i(von_0) / 1m}}

test sizing_bulk-5.4 {each side's leakage part is its main device with its body tie} -body {
    set body [dict get [ossamux::sizing::TiedBench tt [list $small]] body]
    lmap name {xll_n_0 xll_n_0_tie xlh_p_0 xlh_p_0_tie} {
        lrange [lsearch -inline $body "$name *"] 0 6
    }
} -result {{xll_n_0 ll_n_0 0 high 0 sky130_fd_pr__nfet_01v8 w=5.000} {xll_n_0_tie 0 0 ll_n_0 0 sky130_fd_pr__nfet_01v8 w=2} {xlh_p_0 lh_p_0 vdd low vdd sky130_fd_pr__pfet_01v8 w=5.000} {xlh_p_0_tie vdd vdd lh_p_0 vdd sky130_fd_pr__pfet_01v8 w=4}}

test sizing_bulk-5.5 {the sweep deck prints the plain sweep's figures} -body {
    set control [dict get [ossamux::sizing::TiedBench ss_hot [list $small $large]] control]
    list [llength [lsearch -all $control {echo "*}]] [lsearch -inline $control "wrdata *"] \
        [lsearch -inline $control "dc *"]
} -result {20 {wrdata sizing_ss_hot_ron.txt r_0 r_1} {dc vin 0 1.8 0.01}}

test sizing_bulk-5.6 {the deck writer takes the sweep deck} -body {
    set text [ossamux::deck::text [ossamux::sizing::TiedBench ff_hot [list $small]] -corner ff_hot]
    list [llength [lsearch -all [split $text \n] ".lib *"]] [expr {"set num_threads=1" in [split $text \n]}]
} -result {1 1}

test sizing_bulk-5.7 {the bandwidth levels run from 0.8 to 1.4 V in 10 mV steps} -body {
    set levels [ossamux::sizing::Levels]
    list [llength $levels] [lindex $levels 0] [lindex $levels 1] [lindex $levels end]
} -result {61 800 810 1400}

test sizing_bulk-5.8 {the bandwidth deck selects channel 0 and holds the others at 0.9 V} -body {
    set body [dict get [ossamux::sizing::BandwidthBench $small] body]
    list [lsearch -inline $body "xdut *"] [lsearch -all -inline $body "vin* *"] \
        [lsearch -all -inline $body "vsel* *"]
} -result {{xdut in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 out vdd vss ossamux} {{vin0 in0 0 dc 0.9 ac 1} {vin1 in1 0 dc 0.9} {vin2 in2 0 dc 0.9} {vin3 in3 0 dc 0.9} {vin4 in4 0 dc 0.9} {vin5 in5 0 dc 0.9} {vin6 in6 0 dc 0.9} {vin7 in7 0 dc 0.9}} {{vsel0 sel0 0 {vdd}} {vsel1 sel1 0 0} {vsel2 sel2 0 0} {vsel3 sel3 0 0} {vsel4 sel4 0 0} {vsel5 sel5 0 0} {vsel6 sel6 0 0} {vsel7 sel7 0 0}}}

test sizing_bulk-5.9 {the bandwidth deck holds the candidate's whole ossamux} -body {
    set body [join [dict get [ossamux::sizing::BandwidthBench $large] body] \n]
    expr {[string first [ossamux::netlist::ossamux $large] $body] >= 0}
} -result 1

test sizing_bulk-5.10 {each level runs the bandwidth bench's sweep and measure} -body {
    set control [dict get [ossamux::sizing::BandwidthBench $small] control]
    list [llength [lsearch -all $control "ac dec 20 1k 10g"]] \
        [llength [lsearch -all $control "meas ac f3db_* when gain=-3 fall=1"]] \
        [lrange $control 0 4] [lsearch -inline $control "alter vin0 dc = 1.400"]
} -result {61 61 {{alter vin0 dc = 0.800} {ac dec 20 1k 10g} {let gain = vdb(out) - vdb(out)[0]} {meas ac f3db_800 when gain=-3 fall=1} {destroy all}} {alter vin0 dc = 1.400}}

# ----------------------------------------------------------------------------
# Least bandwidth
# ----------------------------------------------------------------------------

# figures of one bandwidth run, each level at base_hz plus its own offset
proc levels {args} {
    set found [dict create]
    foreach level [ossamux::sizing::Levels] {
        dict set found f3db_$level [list 2.5e8]
    }
    foreach {level value} $args {
        dict set found f3db_$level [list $value]
    }
    return $found
}

test sizing_bulk-6.1 {the least of the levels is picked, low level least} -body {
    ossamux::sizing::LeastBandwidth [levels 1100 1.9e8 1200 2.0e8]
} -result {1.100 1.9e8}

test sizing_bulk-6.2 {the least of the levels is picked, high level least} -body {
    ossamux::sizing::LeastBandwidth [levels 1100 2.0e8 1200 1.9e8]
} -result {1.200 1.9e8}

test sizing_bulk-6.3 {the first and last levels count} -body {
    list [ossamux::sizing::LeastBandwidth [levels 800 2.4e8]] \
        [ossamux::sizing::LeastBandwidth [levels 1400 2.4e8]]
} -result {{0.800 2.4e8} {1.400 2.4e8}}

test sizing_bulk-6.4 {a level that printed nothing fails} -body {
    ossamux::sizing::LeastBandwidth [dict remove [levels] f3db_1130]
} -returnCodes error -result {figure f3db_1130 is missing}

test sizing_bulk-6.5 {a level printed twice fails} -body {
    ossamux::sizing::LeastBandwidth [dict replace [levels] f3db_900 {2e8 2.1e8}]
} -returnCodes error -result {figure f3db_900 is printed 2 times}

test sizing_bulk-6.6 {a frequency of 0 fails} -body {
    ossamux::sizing::LeastBandwidth [levels 1000 0]
} -returnCodes error -result {figure f3db_1000 is not a frequency above 0: '0'}

test sizing_bulk-6.7 {a log of every level gives its least} -body {
    set handle [open [file join $cases sizing_bulk_bandwidth.txt] r]
    set parsed [ossamux::ngspice::parse [read $handle]]
    close $handle
    ossamux::sizing::LeastBandwidth [dict get $parsed figures]
} -result {1.130 1.827794e+08}

test sizing_bulk-6.8 {a log cut short fails} -body {
    set handle [open [file join $cases sizing_bulk_bandwidth_cut.txt] r]
    set parsed [ossamux::ngspice::parse [read $handle]]
    close $handle
    ossamux::sizing::LeastBandwidth [dict get $parsed figures]
} -returnCodes error -match glob -result {line 296: the log ends before ngspice's closing line *}

test sizing_bulk-6.9 {a failed measure voids the log} -body {
    set handle [open [file join $cases sizing_bulk_bandwidth_failed.txt] r]
    set text [read $handle]
    close $handle
    ossamux::ngspice::parse $text
} -returnCodes error -match glob -result {line *: 'Error: measure  f3db_1190  when(WHEN) : out of interval'}

# ----------------------------------------------------------------------------
# Equations with the bodies tied
# ----------------------------------------------------------------------------

test sizing_bulk-7.1 {without ties the tied leakage is the plain leakage} -body {
    expr {[ossamux::equations::tied_leakage $table ff_hot 80 125 0 0]
        eq [ossamux::equations::leakage $table ff_hot 80 125]}
} -result 1

test sizing_bulk-7.2 {the nfet tie leaks with the pin high, the pfet tie with the pin low} -body {
    set n [ossamux::equations::params $table ff_hot nfet_01v8]
    set p [ossamux::equations::params $table ff_hot pfet_01v8]
    set hand [dict create \
        n_high [expr {abs(1e-12 * [dict get $n leak_high_pa_um] * 82)}] \
        n_low  [expr {abs(1e-12 * [dict get $n leak_low_pa_um] * 80)}] \
        p_high [expr {abs(1e-12 * [dict get $p leak_high_pa_um] * 125)}] \
        p_low  [expr {abs(1e-12 * [dict get $p leak_low_pa_um] * 129)}]]
    set result {}
    foreach side {n p} widths {{80 0 2 0} {0 125 0 4}} {
        lassign [ossamux::equations::tied_leakage $table ff_hot {*}$widths] case value
        lappend result $case [expr {abs($value / [dict get $hand ${side}_$case] - 1.0) < 1e-12}]
        set other [expr {$case eq "high" ? "low" : "high"}]
        lappend result [expr {$value > [dict get $hand ${side}_$other]}]
    }
    set result
} -result {high 1 1 low 1 1}

test sizing_bulk-7.3 {the equations' figures have a first-order bandwidth at each corner} -body {
    set estimate [ossamux::sizing::estimate $table $base input]
    set faults {}
    dict for {corner row} $estimate {
        set hand [expr {1.0 / (2.0 * acos(-1) * [dict get $row ron_max] * [dict get $row out_load])}]
        if {abs([dict get $row bandwidth] / $hand - 1.0) > 1e-12
                || [dict get $row bandwidth_level] != [dict get $row ron_level]} {
            lappend faults $corner
        }
    }
    list [dict keys $estimate] $faults
} -result {{tt ss_hot ss_cold ff_hot} {}}

test sizing_bulk-7.4 {with the bodies tied the equations read the bulk rows} -body {
    set row [dict get [ossamux::sizing::estimate $table $base input] ss_cold]
    set hand [ossamux::equations::ron_switch $table ss_cold 0.9 80 125 0.25 input]
    expr {abs([dict get $row ron_mid] / $hand - 1.0) < 1e-12}
} -result 1

test sizing_bulk-7.5 {the dummy of a main device on the input draws more charge than on the rail} -body {
    expr {[ossamux::sizing::DummyWidth $table nfet_01v8 80 0.25 input]
        > [ossamux::sizing::DummyWidth $table nfet_01v8 80 0.25 rail]}
} -result 1

# ----------------------------------------------------------------------------
# Proposal
# ----------------------------------------------------------------------------

test sizing_bulk-8.1 {proposed main finger counts are even and the plain rows are kept} -body {
    set sizes [dict get [proposal] sizes]
    list [expr {[dict get $sizes bulk_nfet_fingers] % 2}] [expr {[dict get $sizes bulk_pfet_fingers] % 2}] \
        [expr {[dict remove $sizes {*}$bulk_keys] eq [dict remove $base {*}$bulk_keys]}]
} -result {0 0 1}

test sizing_bulk-8.2 {the proposal meets the Ron and mismatch targets by its own figures} -body {
    set misses [ossamux::sizing::judge [ossamux::sizing::at_budgets [dict get [proposal] figures] input] input]
    list [dict get [proposal] notes] [dict keys [dict filter $misses key ron_* mismatch]]
} -result {{} {}}

test sizing_bulk-8.3 {one pair less of nfet misses the mismatch target} -body {
    set sizes [dict get [proposal] sizes]
    expr {[ossamux::equations::mismatch $table tt 0.9 [expr {[dict get $sizes bulk_nfet_w] - 10}] \
        [dict get $sizes bulk_pfet_w] 0.25 input] > 1.2}
} -result 1

test sizing_bulk-8.4 {one pair less of pfet misses a Ron target} -body {
    set sizes [dict get [proposal] sizes]
    set narrow [ossamux::sizing::resize $sizes 5 [dict get $sizes bulk_nfet_w] \
        [expr {[dict get $sizes bulk_pfet_w] - 10}] [dict get $sizes bulk_nfet_dummy_w] \
        [dict get $sizes bulk_pfet_dummy_w] input]
    set misses [ossamux::sizing::judge [ossamux::sizing::at_budgets \
        [ossamux::sizing::estimate $table $narrow input] input] input]
    expr {[llength [dict keys [dict filter $misses key ron_*]]] > 0}
} -result 1

test sizing_bulk-8.5 {the proposal's dummies follow the charge balance with the bodies tied} -body {
    set sizes [dict get [proposal] sizes]
    lassign [dict get [proposal] dummy_share] share_n share_p
    set hand [expr {[ossamux::sizing::DummyWidth $table nfet_01v8 [dict get $sizes bulk_nfet_w] 0.25 input]
        / [dict get $sizes bulk_nfet_w]}]
    expr {abs($share_n / $hand - 1.0) < 1e-12}
} -result 1

# ----------------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------------

test sizing_bulk-9.1 {the bulk rows are rewritten and every other line kept} -body {
    set source [file join $root cells sizes.txt]
    set target [ossamux::sizing::write_sizes $source [file join $scratch rows sizes.txt] $large input]
    set faults {}
    foreach old [lines $source] new [lines $target] {
        set key [lindex $old 0]
        if {$key in $bulk_keys} {
            if {[lindex $new 0] ne $key || [lindex $new 1] ne [dict get $large $key]} {
                lappend faults $new
            }
        } elseif {$new ne $old} {
            lappend faults $new
        }
    }
    list [expr {[llength [lines $source]] == [llength [lines $target]]}] $faults
} -result {1 {}}

test sizing_bulk-9.2 {a source without a bulk row fails and writes nothing} -body {
    set target [file join $scratch missing sizes.txt]
    list [catch {ossamux::sizing::write_sizes [file join $cases sizing_bulk_sizes_missing.txt] \
        $target $large input} message] $message [file exists $target]
} -match glob -result {1 {*sizing_bulk_sizes_missing.txt has no row for bulk_pfet_dummy_fingers} 0}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

set kept [bulk 70 120 45 85]
set chosen $base

test sizing_bulk-10.1 {the report names its command and says it is generated} -body {
    set text [ossamux::sizing::tied_report [result $kept [figures] $chosen [figures]] $table $context]
    list [string match "*Every figure in this report was made by one run of ``bin/ossamux size -body input -workers 3``*" $text] \
        [string match "*This report is generated by that run and is not edited by hand.*" $text]
} -result {1 1}

test sizing_bulk-10.2 {the report's five sections come in order and each once} -body {
    set lines [split [ossamux::sizing::tied_report [result $kept [figures] $chosen [figures]] \
        $table $context] \n]
    set found [lmap title {{1 Design} {2 Proposal} {3 Sweep} {4 Kept and chosen sizes}
            {5 Limits of the run}} {llength [lsearch -all -exact $lines $title]}]
    set order [lmap title {{1 Design} {2 Proposal} {3 Sweep} {4 Kept and chosen sizes}
            {5 Limits of the run}} {lsearch -exact $lines $title}]
    list $found [expr {$order eq [lsort -integer $order]}]
} -result {{1 1 1 1 1} 1}

test sizing_bulk-10.3 {every candidate of every round is listed with its bandwidths} -body {
    set lines [split [ossamux::sizing::tied_report [result $kept [figures] $chosen \
        [figures bandwidth_cold 182.8e6]] $table $context] \n]
    lmap line [lsearch -all -inline -regexp $lines {^[123] +[0-9]}] {
        lrange $line 0 1
    }
} -result {{1 40/20/25/15} {1 80/125/40/62.5} {2 70/120/45/85} {3 70/120/45/85}}

test sizing_bulk-10.4 {the sweep table gives both bandwidths of each candidate} -body {
    set lines [split [ossamux::sizing::tied_report [result $kept [figures bandwidth_hot 231.4e6] $chosen \
        [figures bandwidth_cold 182.8e6]] $table $context] \n]
    lmap line [lsearch -all -inline -regexp $lines {^[123] +[0-9]}] {
        lrange $line 9 10
    }
} -result {{250.0 120.0} {250.0 182.8} {231.4 250.0} {231.4 250.0}}

test sizing_bulk-10.5 {the marks name the chosen, the kept and the misses} -body {
    set marks {}
    foreach first_kept {0 1} {
        set text [ossamux::sizing::tied_report [result $kept [figures] $chosen \
            [figures bandwidth_cold 182.8e6] $first_kept] $table $context]
        set rows [lsearch -all -inline -regexp [split $text \n] {^[123] +[0-9]}]
        lappend marks [lmap row $rows {lindex [regexp -inline {(chosen, )?(kept|misses)?$} \
            [string trimright $row]] 0}]
    }
    set marks
} -result {{kept {chosen, misses} kept kept} {misses {chosen, kept} kept kept}}

test sizing_bulk-10.6 {the chosen sizes' miss is named with its figure} -body {
    set text [ossamux::sizing::tied_report [result $kept [figures] $chosen \
        [figures bandwidth_cold 182.8e6]] $table $context]
    list [string match "*The chosen sizes miss bandwidth_cold (182.8 MHz against at least 200 MHz), which the kept sizes meet.*" $text] \
        [string match "*The kept sizes meet every target of section 1.*" $text]
} -result {1 1}

test sizing_bulk-10.7 {kept and chosen the same are said to be the same} -body {
    set text [ossamux::sizing::tied_report [result $chosen [figures] $chosen [figures] 1] $table $context]
    string match "*The kept sizes are the chosen sizes.*" $text
} -result 1

test sizing_bulk-10.8 {a chosen candidate that fares better is named with the reason} -body {
    set text [ossamux::sizing::tied_report [result $kept [figures bandwidth_cold 170e6] $chosen \
        [figures bandwidth_cold 182.8e6] 1] $table $context]
    list [string match "*Neither meets every target. The worst excess is 17.6 % in bandwidth_cold for the kept sizes and 9.4 % in bandwidth_cold for the chosen sizes.*" $text] \
        [string match "*By the rule of the rounds the chosen sizes fare better than the kept sizes, yet the sweep does not keep them. They were kept in round 1, but no later round's grid holds them*" $text]
} -result {1 1}

test sizing_bulk-10.9 {a kept candidate closer to the targets is said to be so} -body {
    set text [ossamux::sizing::tied_report [result $kept [figures bandwidth_cold 190e6] $chosen \
        [figures bandwidth_cold 182.8e6]] $table $context]
    string match "*A round keeps the least worst excess when no candidate meets every target, so the kept sizes come closer to the targets.*" $text
} -result 1

test sizing_bulk-10.10 {two that meet every target are told apart by gate area, smaller kept} -body {
    set text [ossamux::sizing::tied_report [result [bulk 70 110 35 55] [figures] $chosen [figures]] \
        $table $context]
    list [string match "*Both meet every target, with 67.50 um2 of gate area for the kept sizes and 76.88 um2 for the chosen sizes.*" $text] \
        [string match "*so the kept sizes are the smaller.*" $text]
} -result {1 1}

test sizing_bulk-10.11 {two that meet every target are told apart by gate area, smaller chosen} -body {
    set text [ossamux::sizing::tied_report [result $kept [figures] $chosen [figures]] $table $context]
    list [string match "*Both meet every target, with 80.00 um2 of gate area for the kept sizes and 76.88 um2 for the chosen sizes.*" $text] \
        [string match "*By the rule of the rounds the chosen sizes fare better than the kept sizes, yet the sweep does not keep them. They ran in round 1 only, but no later round's grid holds them*" $text]
} -result {1 1}

test sizing_bulk-10.12 {dummies of other shares are named with the loads on out} -body {
    set text [ossamux::sizing::tied_report [result $kept [figures out_load 3.3e-12] $chosen \
        [figures out_load 3.2e-12]] $table $context]
    string match "*The kept dummies are 0.64 (nfet) and 0.71 (pfet) of their main widths, from the sizes file's shares rounded to whole fingers, and the chosen dummies 0.50 and 0.50. The load on out at ss_hot is 3.30 pF with the kept sizes and 3.20 pF with the chosen sizes.*" $text
} -result 1

test sizing_bulk-10.13 {a least at an end of the stepped range is reported} -body {
    set figures [figures]
    dict set figures tt bandwidth_level 1.400
    set text [ossamux::sizing::tied_report [result $kept $figures $chosen [figures]] $table $context]
    string match "*In 2 of the bandwidth decks the least lies at an end of the stepped range*" $text
} -result 1

test sizing_bulk-10.14 {a least inside the range is reported with its span} -body {
    set figures [figures]
    dict set figures ff_hot bandwidth_level 1.29
    set text [ossamux::sizing::tied_report [result $kept $figures $chosen [figures]] $table $context]
    string match "*In every bandwidth deck the least lies inside the stepped range, at 1.13 to 1.29 V.*" $text
} -result 1

test sizing_bulk-10.15 {a result without a bandwidth fails} -body {
    set figures [figures]
    dict unset figures ss_hot bandwidth
    ossamux::sizing::tied_report [result $kept $figures $chosen [figures]] $table $context
} -returnCodes error -result {figure bandwidth at ss_hot is missing}

test sizing_bulk-10.16 {the same result gives the same text} -body {
    set result [result $kept [figures bandwidth_cold 190e6] $chosen [figures bandwidth_cold 182.8e6]]
    expr {[ossamux::sizing::tied_report $result $table $context]
        eq [ossamux::sizing::tied_report $result $table $context]}
} -result 1

test sizing_bulk-10.17 {the worst excess of two misses is named, in both orders} -body {
    set first [ossamux::sizing::tied_report [result $kept [figures ron_cold 1008.0 bandwidth_cold 190e6] \
        $chosen [figures bandwidth_cold 182.8e6]] $table $context]
    set second [ossamux::sizing::tied_report [result $kept [figures ron_cold 990.0 bandwidth_cold 160e6] \
        $chosen [figures bandwidth_cold 182.8e6]] $table $context]
    list [string match "*The worst excess is 12.0 % in ron_cold for the kept sizes*" $first] \
        [string match "*The worst excess is 25.0 % in bandwidth_cold for the kept sizes*" $second]
} -result {1 1}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

# Exit status and output of the command line, run in a child tclsh
proc command {args} {
    global root scratch
    set path [file join $scratch command.tcl]
    set handle [open $path w]
    puts $handle [list lappend auto_path [file join $root lib]]
    puts $handle "package require ossamux::sizing"
    puts $handle "exit \[[list ossamux::sizing::command_line $root [file join $root bin ossamux] $args]\]"
    close $handle
    set status [catch {exec tclsh $path 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        return [list $code [regsub {\nchild process exited abnormally$} $output {}]]
    }
    return [list 0 $output]
}

test sizing_bulk-11.1 {options that are not pairs fail with the usage status} -body {
    command -body input -workers
} -result {2 {ossamux: options come in pairs: -body input -workers}}

test sizing_bulk-11.2 {an unknown option fails with the usage status} -body {
    command -body input -seed 3
} -result {2 {ossamux: unknown option '-seed'}}

test sizing_bulk-11.3 {a body other than input fails} -body {
    command -body rail
} -result {2 {ossamux: -body must be input, not 'rail'}}

test sizing_bulk-11.4 {the committed sizes file is never written} -body {
    command -body input -write [file join $root cells sizes.txt]
} -match glob -result {2 {ossamux: the run with the bodies tied must not write its sizes to *cells/sizes.txt}}

test sizing_bulk-11.5 {the source sizes file is never written} -body {
    set source [file join $scratch source.txt]
    file copy -force [file join $root cells sizes.txt] $source
    command -body input -sizes $source -write $source
} -match glob -result {2 {ossamux: the run with the bodies tied must not write its sizes to *source.txt}}

test sizing_bulk-11.6 {a missing table fails, naming it, and writes nothing} -body {
    set report [file join $scratch missing.rst]
    set status [command -body input -table [file join $scratch absent.txt] \
        -write [file join $scratch sizes.txt] -report $report -out [file join $scratch runs]]
    lappend status [file exists $report] [file exists [file join $scratch sizes.txt]]
} -match glob -result {1 {ossamux: fitted table */absent.txt cannot be read} 0 0}

test sizing_bulk-11.7 {a garbled sizes file fails, naming it} -body {
    command -body input -sizes [file join $cases sizes_garbled.txt] \
        -write [file join $scratch sizes.txt] -report [file join $scratch garbled.rst] \
        -out [file join $scratch runs]
} -match glob -result {1 {ossamux: *sizes_garbled.txt*}}

test sizing_bulk-11.8 {the command is named with paths under the checkout relative} -body {
    ossamux::sizing::Command $root [file join $root bin ossamux] \
        [list -body input -write [file join $root build x sizes.txt] -out /elsewhere/runs]
} -result {bin/ossamux size -body input -write build/x/sizes.txt -out /elsewhere/runs}

# ----------------------------------------------------------------------------
# Rounds with a stand-in sweep
# ----------------------------------------------------------------------------

# The sweep is replaced by figures that favour the chosen sizes, so the
# rounds run in a moment and every later grid holds only worse candidates.
rename ossamux::sizing::sweep real_sweep
proc ossamux::sizing::sweep {folder candidates {workers 0} {body rail}} {
    global ran
    lmap sizes $candidates {
        lappend ran [ossamux::sizing::Key $sizes input]
        if {[ossamux::sizing::Key $sizes input] eq "80/125/40/62.5"} {
            figures bandwidth_cold 182.8e6
        } else {
            figures bandwidth_cold 150e6
        }
    }
}

test sizing_bulk-12.1 {the sizes a round keeps run again in the next, so the last round keeps them} -body {
    set ran {}
    set result [ossamux::sizing::run $table $base [file join $root build test sizing_bulk] 1 input]
    list [ossamux::sizing::Key [dict get $result sizes] input] \
        [llength [lsearch -all $ran 80/125/40/62.5]]
} -result {80/125/40/62.5 3}

test sizing_bulk-12.2 {the grid gives the dummies the sizes file's shares} -body {
    set result [ossamux::sizing::run $table $base [file join $root build test sizing_bulk] 1 input]
    set shares {}
    foreach sizes [dict get [lindex [dict get $result rounds] 1] candidates] {
        lappend shares [format %.1f [expr {[dict get $sizes bulk_nfet_dummy_w] / double([dict get $sizes bulk_nfet_w])}]]
    }
    lsort -unique $shares
} -result 0.5

rename ossamux::sizing::sweep {}
rename real_sweep ossamux::sizing::sweep

cleanupTests
