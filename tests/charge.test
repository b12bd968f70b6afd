# ----------------------------------------------------------------------------
# charge.test    Hand charge balance of the pedestal
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::charge

set cases   [file join $root tests cases]
set models  [file join $cases charge_models.spice]
set netlist [file join $cases charge_netlist.spice]
set found   [ossamux::charge::inputs [file join $cases charge_sizes.txt] \
    [file join $cases charge_fit_table.txt]]
set sizes   [dict get $found sizes]
set table   [dict get $found table]

set law [dict create \
    n [ossamux::charge::gradings nfet_01v8 5 0.25 $models] \
    p [ossamux::charge::gradings pfet_01v8 5 0.25 $models]]
set mim [ossamux::charge::mim 22.2 tt [file join $cases charge_cap_nom.spice]]

# Numbers within 1e-5 relative, or within 1e-21 of a zero
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {![string is double -strict $want]} {
            if {$want ne $have} {
                return 0
            }
        } elseif {![string is double -strict $have]
                || abs($have - $want) > 1e-5 * abs($want) + 1e-21} {
            return 0
        }
    }
    return 1
}
customMatch near near

proc text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# one finger of 5 um with 2 um of side, and a law easy to integrate
set finger [dict create \
    main [dict create count 1 width 5 area 1 perimeter 7 sides 1] \
    edge [dict create count 0 width 5 area 0 perimeter 0 sides 2]]
set simple [dict create area {0.5 0.9} side {0 0.5} gate {0.5 0.9}]

# Copy figures as the runner gives them
proc figures {pedestal probe {drift 0.0} {gate 2.3}} {
    return [dict create pedestal_mv [list $pedestal] probe_mv [list $probe] \
        drift_mv [list $drift] gate_ns [list $gate]]
}

proc copies {} {
    return [dict create \
        built   [figures 0.25 6.0] \
        ndummy  [figures -5.0 6.0] \
        nodummy [figures -7.0 6.0] \
        nbody   [figures -17.0 5.0] \
        nostep  [figures -8.0 5.0]]
}

# ----------------------------------------------------------------------------
# Junction step
# ----------------------------------------------------------------------------

test charge-junction-constant {a grading of 0 gives the capacitance times the step} -body {
    ossamux::equations::junction_step 2e-15 0.9 0 0.9 0 0.7
} -match near -result 1.8e-15

# c0 = 1 fF x (1 + 3 / 1)^0.5 = 2 fF, and the integral of 2 fF / sqrt(1 + v)
# from 0 to 3 V is 2 fF x 2 x (sqrt(4) - 1) = 4 fC
test charge-junction-worked {the depletion law integrated over a step} -body {
    ossamux::equations::junction_step 1e-15 3 0 3 0.5 1
} -match near -result 4e-15

test charge-junction-back {the step taken back gives the opposite charge} -body {
    ossamux::equations::junction_step 1e-15 3 3 0 0.5 1
} -match near -result -4e-15

test charge-junction-garbled {a capacitance that is not a number fails} -body {
    ossamux::equations::junction_step 1e-15x 3 0 3 0.5 1
} -returnCodes error -result {junction capacitance '1e-15x' is not a number}

test charge-junction-grading-one {a grading of 1 fails} -body {
    ossamux::equations::junction_step 1e-15 3 0 3 1.0 1
} -returnCodes error -result {grading 1.0 must lie from 0 up to 1}

test charge-junction-forward {a forward bias fails} -body {
    ossamux::equations::junction_step 1e-15 3 -0.1 3 0.5 1
} -returnCodes error -result {the law holds for reverse bias only, not -0.1 V}

# ----------------------------------------------------------------------------
# Well step
# ----------------------------------------------------------------------------

# nfet, well from 0.9 V to vss, fit at 0.9 V. With m = 0.5 and pb = 0.9 the
# charge over the step is c_fit x sqrt(2) x 1.8 x (sqrt(2) - 1) = 1.054416 c_fit.
#   area  0.94665 fF/um2 x 1 um2          x 1.054416  = 0.998163 fC
#   side  0.036678 fF/um x 2 um x 0.9 V               = 0.066020 fC
#   gate  (0.38642 - 0.25893) fF/um x 5 um x 1.054416 = 0.672137 fC
test charge-well-nfet {the nfet's well step pulls out down} -body {
    set q [ossamux::equations::well_step $table tt nfet_01v8 $finger 0.9 $simple]
    lmap part {area side gate total} {dict get $q $part}
} -match near -result {-0.998163e-15 -0.0660204e-15 -0.672137e-15 -1.736320e-15}

# pfet, well from 0.9 V to vdd
#   area  0.54871 fF/um2 x 1 um2           x 1.054416 = 0.578568 fC
#   side  0.078324 fF/um x 2 um x 0.9 V               = 0.140983 fC
#   gate  (0.22103 - 0.075084) fF/um x 5 um x 1.054416 = 0.769439 fC
test charge-well-pfet {the pfet's well step pushes out up} -body {
    set q [ossamux::equations::well_step $table tt pfet_01v8 $finger 0.9 $simple]
    lmap part {area side gate total} {dict get $q $part}
} -match near -result {0.578568e-15 0.140983e-15 0.769439e-15 1.488990e-15}

# at 0.3 V the nfet's well falls by 0.3 V and the pfet's rises by 1.5 V
test charge-well-low-input {a low input shrinks the nfet's step and grows the pfet's} -body {
    list [dict get [ossamux::equations::well_step $table tt nfet_01v8 $finger 0.3 $simple] total] \
        [dict get [ossamux::equations::well_step $table tt pfet_01v8 $finger 0.3 $simple] total]
} -match near -result {-0.645831e-15 2.294970e-15}

test charge-well-no-edge-row {a geometry without edge fingers fails} -body {
    ossamux::equations::well_step $table tt nfet_01v8 [dict remove $finger edge] 0.9 $simple
} -returnCodes error -result {geometry has no edge row}

test charge-well-short-perimeter {a perimeter shorter than the gate edge fails} -body {
    ossamux::equations::well_step $table tt nfet_01v8 \
        [dict replace $finger main [dict replace [dict get $finger main] perimeter 4]] 0.9 $simple
} -returnCodes error -result {geometry main: perimeter 4 is shorter than its gate edge 5}

test charge-well-no-gate-law {gradings without the gate edge fail} -body {
    ossamux::equations::well_step $table tt nfet_01v8 $finger 0.9 [dict remove $simple gate]
} -returnCodes error -result {gradings need a grading and a potential for gate}

test charge-well-off-rails {an input above the supply fails} -body {
    ossamux::equations::well_step $table tt nfet_01v8 $finger 1.9 $simple
} -returnCodes error -result {input level '1.9' is not a level from 0 to 1.8 V}

# ----------------------------------------------------------------------------
# Kit values
# ----------------------------------------------------------------------------

test charge-gradings-edge {a finger on a bin edge reads the two bins, which agree} -body {
    ossamux::charge::gradings nfet_01v8 5 0.25 $models
} -result {area {0.44 0.729} side {0.0009 0.2} gate {0.8 0.95578}}

test charge-gradings-inside {a finger inside one bin reads that bin} -body {
    ossamux::charge::gradings nfet_01v8 2 0.2 $models
} -result {area {0.3 0.7} side {0.1 0.5} gate {0.5 1.0}}

test charge-gradings-disagree {bins that share an edge and differ fail} -body {
    ossamux::charge::gradings nfet_01v8 3 0.25 $models
} -returnCodes error -match glob -result {*bins nshort_model.2, nshort_model.3 of sky130_fd_pr__nfet_01v8*differ}

test charge-gradings-no-bin {a finger outside every bin fails} -body {
    ossamux::charge::gradings pfet_01v8 20 1 $models
} -returnCodes error -match glob -result {*no bin of sky130_fd_pr__pfet_01v8 holds w 20 um, l 1 um}

test charge-gradings-missing {a bin without pbswgs fails} -body {
    ossamux::charge::gradings nfet_01v8 5 0.25 [file join $cases charge_models_missing.spice]
} -returnCodes error -match glob -result {*model nshort_model.1 has no pbswgs}

test charge-gradings-expression {a grading given as an expression fails} -body {
    ossamux::charge::gradings pfet_01v8 5 0.25 [file join $cases charge_models_missing.spice]
} -returnCodes error -match glob -result {*gives mjs as '{0.34629*sw_grading}', not a number}

test charge-gradings-no-file {a model file that is not there fails} -body {
    ossamux::charge::gradings nfet_01v8 5 0.25 [file join $cases charge_none.spice]
} -returnCodes error -match glob -result {model file * cannot be read}

# 2 fF/um2 x (22.2 + 0.15 um)^2
test charge-mim-nominal {the nominal MIM of 22.2 um} -body {
    set mim
} -match near -result 999.045e-15

# (2 + 0.23) fF/um2 x (22.2 + 0.15 + 0.095 um)^2
test charge-mim-high {the high file adds its shifts} -body {
    ossamux::charge::mim 22.2 tt [file join $cases charge_cap_high.spice]
} -match near -result 1123.424996e-15

test charge-mim-missing {a capacitor file without the edge growth fails} -body {
    ossamux::charge::mim 22.2 tt [file join $cases charge_cap_missing.spice]
} -returnCodes error -match glob -result {*gives sw_cap_mim_dw 0 times, not once}

test charge-mim-garbled {a side that is not a number fails} -body {
    ossamux::charge::mim 22.2um tt [file join $cases charge_cap_nom.spice]
} -returnCodes error -result {capacitor side '22.2um' is not a length above 0}

# ----------------------------------------------------------------------------
# Hand terms
# ----------------------------------------------------------------------------

# pfet edge finger on out: end strip 0.285 x 5 = 1.425 um2 and 10.57 um,
# inner out strip 0.7 um2 and 5.28 um, so 2.125 um2 and 15.85 um. After 25
# main fingers the other edge finger sits on in at both sides and gives out
# nothing.
test charge-geometry {out-side rows as the device lines carry them} -body {
    set geometry [ossamux::charge::geometry $sizes]
    concat [dict get $geometry n main] [lmap key {count area perimeter sides} {
        dict get $geometry p edge $key
    }]
} -match near -result {count 16 width 5.000 area 0.7 perimeter 5.28 sides 1 1 2.125 15.85 2}

# Worked at tt and 0.9 V from the case table, vt = 25.865 mV:
#   main nfet   Vth 0.687, x 2.74503, Veff 0.217832 V
#               channel 7.1153 x 80 x 0.25 x 0.217832 = 30.9987 fC, half 15.4994
#               overlap 0.25893 x 80 x 1.8            = 37.2859 fC
#   main pfet   Vth 0.909, x -0.08285, Veff 0.070892 V
#               channel 7.8162 x 125 x 0.25 x 0.070892 = 17.3157 fC, half 8.6579
#               overlap 0.075084 x 125 x 1.8           = 16.8939 fC
#   nfet dummy  Vth 0.85676 at Vsb 0.9, x 0.55729, Veff 0.078380 V
#               channel 7.1153 x 40 x 0.25 x 0.078380 = 5.5770 fC
#               overlaps 2 x 0.25893 x 40 x 1.8       = 37.2859 fC
#   pfet dummy  Vth 1.10993 at Vsb 0.9, x -1.93248, Veff 0.014689 V
#               channel 7.8162 x 62.5 x 0.25 x 0.014689 = 1.7940 fC
#               overlaps 2 x 0.075084 x 62.5 x 1.8       = 16.8939 fC
#   nbody       area 15.45 um2, side 16.18 um, gate 100 um: -15.4244, -0.5344, -14.7017
#   pbody       area 19.625 um2, side 12.85 um, gate 135 um: 11.0546, 1.0062, 22.0096
test charge-hand-parts {every hand part of the case sizes} -body {
    set balance [ossamux::charge::hand $table $sizes tt 0.9 $law $mim]
    lmap entry [dict get $balance parts] {expr {1e15 * [lindex $entry 3]}}
} -match near -result {-15.49937 -37.28592 8.657860 16.89390 -15.42443 -0.534404 -14.70167
    11.05460 1.006173 22.00960 5.576985 37.28592 -1.793980 -16.89390}

# one off channel 286.8739 fF, out 999.045 + 8 x 286.8739 fF
test charge-hand-capacitance {the capacitance on out} -body {
    set balance [ossamux::charge::hand $table $sizes tt 0.9 $law $mim]
    list [expr {1e15 * [dict get $balance load]}] [expr {1e15 * [dict get $balance capacitance]}]
} -match near -result {286.873937 3294.036497}

test charge-hand-no-dummies {sizes without dummies give dummy parts of 0} -body {
    set bare [dict merge $sizes {bulk_nfet_dummy_w 0 bulk_nfet_dummy_fingers 0
        bulk_pfet_dummy_w 0 bulk_pfet_dummy_fingers 0}]
    set balance [ossamux::charge::hand $table $bare tt 0.9 $law $mim]
    lmap entry [lrange [dict get $balance parts] 10 end] {lindex $entry 3}
} -result {0.0 0.0 0.0 0.0}

test charge-hand-no-law {gradings without the p wells fail} -body {
    ossamux::charge::hand $table $sizes tt 0.9 [dict remove $law p] $mim
} -returnCodes error -result {no junction law for the p wells}

test charge-hand-no-pfet-row {a fitted table without the pfet row fails} -body {
    set short [ossamux::equations::read_table [file join $cases charge_fit_table_missing.txt]]
    ossamux::charge::hand $short $sizes tt 0.9 $law $mim
} -returnCodes error -result {the fitted table has no pfet_01v8 at corner 'tt'}

# 0.5 x 10 and 0.15 x -20 in quadrature
test charge-sum {parts add and their spreads add in quadrature} -body {
    ossamux::charge::sum {{a x share 10e-15} {a y overlap -20e-15} {b z share 99e-15}} a
} -match near -result {-10e-15 5.830952e-15}

test charge-sum-unknown-kind {a part of an unknown kind fails} -body {
    ossamux::charge::sum {{a x guess 10e-15}} a
} -returnCodes error -result {part 'x' of a has no spread for kind 'guess'}

test charge-sum-empty {a term without parts fails} -body {
    ossamux::charge::sum {{a x share 10e-15}} b
} -returnCodes error -result {no hand part belongs to b}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

test charge-inputs-missing-size {a sizes file without pfet_out_ratio fails} -body {
    ossamux::charge::inputs [file join $cases charge_sizes_missing.txt] \
        [file join $cases charge_fit_table.txt]
} -returnCodes error -match glob -result {*size 'pfet_out_ratio' is missing}

test charge-inputs-garbled-size {a sizes file with a width that is not a number fails} -body {
    ossamux::charge::inputs [file join $cases charge_sizes_garbled.txt] \
        [file join $cases charge_fit_table.txt]
} -returnCodes error -match glob -result {*size 'bulk_pfet_w' is not a number: '12S'}

test charge-inputs-garbled-table {a fitted table with a junction that is not a number fails} -body {
    ossamux::charge::inputs [file join $cases charge_sizes.txt] \
        [file join $cases charge_fit_table_garbled.txt]
} -returnCodes error -match glob -result {*cj_ff_um2 is not a number: '0.9466S'}

test charge-inputs-no-column {a fitted table without the cjsw column fails} -body {
    ossamux::charge::inputs [file join $cases charge_sizes.txt] \
        [file join $cases charge_fit_table_no_column.txt]
} -returnCodes error -match glob -result {*header must name the columns*cjsw_ff_um*}

# ----------------------------------------------------------------------------
# Netlist copies
# ----------------------------------------------------------------------------

test charge-copy-built {a copy with everything switching is the netlist itself} -body {
    set source [text $netlist]
    expr {[ossamux::charge::copy $source built {n p} {n p} 0.9] eq $source}
} -result 1

test charge-copy-held {dummies held on with their loads parked, wells held on the input} -body {
    set copy [ossamux::charge::copy [text $netlist] nostep {} {} 0.9]
    set first [string first ".subckt tg_switch_nostep" $copy]
    set last [string first ".subckt mux8" $copy]
    string range $copy $first [expr {[string first ".ends mux8" $copy] + 9}]
} -result {.subckt tg_switch_nostep in out en en_b ben ben_b vdd vss
xn_main    in    en    out   nbody sky130_fd_pr__nfet_01v8 w=5.000 l=0.25 m=16 mult=16
xp_main    in    en_b  out   pbody sky130_fd_pr__pfet_01v8 w=5.000 l=0.25 m=25 mult=25
xn_tie nbody vdd in nbody sky130_fd_pr__nfet_01v8 w=2 l=0.25
xn_rail nbody vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
xp_tie pbody vss in pbody sky130_fd_pr__pfet_01v8 w=4 l=0.25
xp_rail pbody vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25
xn_dummy out vdd out vss sky130_fd_pr__nfet_01v8 w=5.000 l=0.25 m=8 mult=8
xp_dummy out vss out vdd sky130_fd_pr__pfet_01v8 w=6.250 l=0.25 m=10 mult=10
xn_dummy_load park en_b park vss sky130_fd_pr__nfet_01v8 w=5.000 l=0.25 m=8 mult=8
xp_dummy_load park en park vdd sky130_fd_pr__pfet_01v8 w=6.250 l=0.25 m=10 mult=10
vpark park vss dc 0.9
.ends tg_switch_nostep

.subckt mux_channel_nostep in out sel vdd vss
xdriver sel en en_b ben ben_b vdd vss gate_driver
xswitch in out en en_b ben ben_b vdd vss tg_switch_nostep
.ends mux_channel_nostep

.subckt mux8 in0 in1 sel0 sel1 out vdd vss
xch0 in0 out sel0 vdd vss mux_channel_nostep
xch1 in1 out sel1 vdd vss mux_channel
.ends mux8}

test charge-copy-one-of-each {the n dummy switching and the n well stepping leave their lines alone} -body {
    set copy [ossamux::charge::copy [text $netlist] mixed {n} {n} 0.9]
    set block [string range $copy [string first ".subckt tg_switch_mixed" $copy] end]
    lmap name {xn_tie xn_rail xp_tie xn_dummy xp_dummy xp_dummy_load} {
        lindex [regexp -inline -line "^$name\\s.*$" $block] 0
    }
} -result {{xn_tie     nbody ben   in    nbody sky130_fd_pr__nfet_01v8 w=2 l=0.25} {xn_rail    nbody ben_b vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.25} {xp_tie pbody vss in pbody sky130_fd_pr__pfet_01v8 w=4 l=0.25} {xn_dummy   out   en_b  out   vss  sky130_fd_pr__nfet_01v8 w=5.000 l=0.25 m=8 mult=8} {xp_dummy out vss out vdd sky130_fd_pr__pfet_01v8 w=6.250 l=0.25 m=10 mult=10} {xp_dummy_load park en park vdd sky130_fd_pr__pfet_01v8 w=6.250 l=0.25 m=10 mult=10}}

test charge-copy-no-dummy-line {a switch without the device to hold fails} -body {
    set source [regsub -line {^xp_dummy .*$} [text $netlist] {}]
    ossamux::charge::copy $source nodummy {} {n p} 0.9
} -returnCodes error -result {subckt tg_switch holds xp_dummy 0 times, not once}

test charge-copy-no-channel {a mux8 without channel 0 on mux_channel fails} -body {
    set source [string map {"xch0 in0 out sel0 vdd vss mux_channel" "xch0 in0 out sel0 vdd vss other"} \
        [text $netlist]]
    ossamux::charge::copy $source nostep {} {} 0.9
} -returnCodes error -result {subckt mux8 places xch0 on mux_channel 0 times, not once}

test charge-copy-bad-type {a device type other than n or p fails} -body {
    ossamux::charge::copy [text $netlist] nostep {} {q} 0.9
} -returnCodes error -result {device type must be n or p, not 'q'}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

test charge-bench-deck {the bench parses, sets no models and prints its four figures} -body {
    set bench [ossamux::charge::bench 0.9]
    list [llength [lsearch -all -regexp [dict get $bench body] {^\.lib}]] \
        [lsearch -all -inline -regexp [dict get $bench control] {^print}] \
        [lsearch -inline -regexp [dict get $bench body] {^vin3 }]
} -result {0 {{print pedestal_mv} {print probe_mv} {print drift_mv} {print gate_ns}} {vin3  in3  0  0.9}}

# 21.0526 uA over 0.95 ns of flat top and two ramps of 0.05 ns
test charge-bench-probe {the probe puts 20 fC into out} -body {
    set line [lsearch -inline -regexp [dict get [ossamux::charge::bench 0.9] body] {^iprobe}]
    regexp {pwl\(0 0 (\S+) 0 (\S+) (\S+) (\S+) \S+ (\S+) 0\)} $line -> start rise current fall end
    expr {$current * (($fall - $rise) + ($rise - $start))}
} -match near -result 20e-15

test charge-bench-garbled {an input level that is not a number fails} -body {
    ossamux::charge::bench 0.9V
} -returnCodes error -result {input level '0.9V' is not a number}

# ----------------------------------------------------------------------------
# Simulated terms
# ----------------------------------------------------------------------------

# 20 fC over 6 mV is 3.333 pF and over 5 mV 4 pF; copy charges 0.8333,
# -16.667, -23.333, -68 and -32 fC
test charge-simulated-terms {terms as differences of the copies' charges} -body {
    set terms [dict get [ossamux::charge::simulated [copies]] terms]
    lmap term {main nbody pbody wells dummy_n dummy_p dummies} {
        expr {1e15 * [dict get $terms $term]}
    }
} -match near -result {-32 -36 44.66667 8.66667 6.66667 17.5 24.16667}

test charge-simulated-capacitance {capacitance and charge of the built copy} -body {
    set built [dict get [ossamux::charge::simulated [copies]] copies built]
    list [dict get $built capacitance] [dict get $built charge]
} -match near -result {3.333333e-12 0.8333333e-15}

test charge-simulated-missing-copy {a copy without figures fails} -body {
    ossamux::charge::simulated [dict remove [copies] nbody]
} -returnCodes error -result {copy nbody has no figures}

test charge-simulated-missing-figure {a copy without its probe figure fails} -body {
    ossamux::charge::simulated [dict replace [copies] nostep [dict remove [figures -8.0 5.0] probe_mv]]
} -returnCodes error -result {copy nostep: figure probe_mv is missing}

test charge-simulated-garbled {a pedestal that is not a number fails} -body {
    ossamux::charge::simulated [dict replace [copies] built [figures 0.2.5 6.0]]
} -returnCodes error -result {copy built: figure pedestal_mv is not a number: '0.2.5'}

test charge-simulated-twice {a pedestal printed twice fails} -body {
    ossamux::charge::simulated [dict replace [copies] built [dict replace [figures 0.25 6.0] pedestal_mv {0.25 0.26}]]
} -returnCodes error -result {copy built: figure pedestal_mv is printed 2 times}

test charge-simulated-late-gate {a gate edge that leaves the pedestal read after the probe fails} -body {
    ossamux::charge::simulated [dict replace [copies] ndummy [figures -5.0 6.0 0.0 4.0]]
} -returnCodes error -match glob -result {copy ndummy: the pedestal is read at 24.000 ns, after the probe*}

test charge-simulated-probe-down {a probe that moves out down fails} -body {
    ossamux::charge::simulated [dict replace [copies] nodummy [figures -7.0 -6.0]]
} -returnCodes error -match glob -result {copy nodummy: the probe moved out by -6.0 mV*}

test charge-simulated-drift {out drifting by more than 1 % of the probe step fails} -body {
    ossamux::charge::simulated [dict replace [copies] nostep [figures -8.0 5.0 0.051]]
} -returnCodes error -match glob -result {copy nostep: out drifts by 0.051 mV*}

# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

proc outcome {args} {
    set result [ossamux::charge::verdict {*}$args]
    return [list [dict get $result mode] [dict get $result verdict]]
}

test charge-verdict-inside-high {a ratio of 1.39 passes} -body {
    outcome 10 1 13.9 0.4
} -result {ratio pass}

test charge-verdict-past-high {a ratio of 1.41 fails} -body {
    outcome 10 1 14.1 0.4
} -result {ratio FAIL}

test charge-verdict-inside-low {a ratio of 0.61 passes} -body {
    outcome 10 1 6.1 0.4
} -result {ratio pass}

test charge-verdict-past-low {a ratio of 0.59 fails} -body {
    outcome 10 1 5.9 0.4
} -result {ratio FAIL}

test charge-verdict-double {a factor of 2 either way fails} -body {
    list [outcome 10 1 20 0.4] [outcome 10 1 5 0.4]
} -result {{ratio FAIL} {ratio FAIL}}

test charge-verdict-swapped {a swapped sign fails in both directions} -body {
    list [outcome 10 1 -10 0.4] [outcome -10 1 10 0.4]
} -result {{ratio FAIL} {ratio FAIL}}

test charge-verdict-negative {a negative term is judged by its ratio too} -body {
    list [outcome -10 1 -13.9 0.4] [outcome -10 1 -14.1 0.4]
} -result {{ratio pass} {ratio FAIL}}

test charge-verdict-ratio-value {the ratio is simulated over hand} -body {
    dict get [ossamux::charge::verdict -4 1 -5 0.4] ratio
} -result 1.25

# hand 2 with an uncertainty of 5 is a small difference: |simulated - 2| <= 5
test charge-verdict-absolute {a small difference is judged against its uncertainty} -body {
    list [outcome 2 5 6.9 0.4] [outcome 2 5 7.1 0.4] [outcome 2 5 -2.9 0.4] [outcome 2 5 -3.1 0.4]
} -result {{absolute pass} {absolute FAIL} {absolute pass} {absolute FAIL}}

test charge-verdict-floor {a hand value of 0 is judged against the floor} -body {
    list [outcome 0 0 0.009 0.4 0.01] [outcome 0 0 0.011 0.4 0.01]
} -result {{absolute pass} {absolute FAIL}}

test charge-verdict-garbled {a simulated value that is not a number fails} -body {
    ossamux::charge::verdict 10 1 nan 0.4
} -returnCodes error -result {simulated 'nan' is not a number}

test charge-verdict-tolerance {a tolerance of 1 fails} -body {
    ossamux::charge::verdict 10 1 10 1
} -returnCodes error -result {tolerance 1 must lie between 0 and 1}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# Simulated figures equal to the hand ones, with one term's sign swapped
proc mirror {balance {swap ""}} {
    set terms [dict create]
    foreach {term names copy less} $::ossamux::charge::terms {
        set value [lindex [ossamux::charge::sum [dict get $balance parts] $names] 0]
        if {$term eq $swap} {
            set value [expr {-$value}]
        }
        dict set terms $term $value
    }
    set net [lindex [ossamux::charge::sum [dict get $balance parts] \
        {main_n main_p nbody pbody dummy_n dummy_p}] 0]
    set capacitance [dict get $balance capacitance]
    return [dict create terms $terms copies [dict create built [dict create \
        capacitance $capacitance pedestal_mv [expr {1e3 * $net / $capacitance}]]]]
}

test charge-compare-agree {a simulation equal to the hand terms passes every row} -body {
    set balance [ossamux::charge::hand $table $sizes tt 0.9 $law $mim]
    lmap row [ossamux::charge::compare $balance [mirror $balance]] {
        list [dict get $row term] [dict get $row mode] [dict get $row verdict]
    }
} -result {{main ratio pass} {nbody ratio pass} {pbody ratio pass} {wells absolute pass} {dummy_n ratio pass} {dummy_p ratio pass} {dummies ratio pass} {capacitance ratio pass} {net absolute pass}}

test charge-compare-swapped {a swapped pbody step fails its row} -body {
    set balance [ossamux::charge::hand $table $sizes tt 0.9 $law $mim]
    set rows [ossamux::charge::compare $balance [mirror $balance pbody]]
    lmap row $rows {
        if {[dict get $row verdict] eq "pass"} continue
        dict get $row term
    }
} -result pbody

test charge-compare-swapped-dummy {a swapped pfet dummy fails its row} -body {
    set balance [ossamux::charge::hand $table $sizes tt 0.9 $law $mim]
    set rows [ossamux::charge::compare $balance [mirror $balance dummy_p]]
    lmap row $rows {
        if {[dict get $row verdict] eq "pass"} continue
        dict get $row term
    }
} -result dummy_p

# ----------------------------------------------------------------------------
# Run options
# ----------------------------------------------------------------------------

test charge-run-workers {a worker count below 0 fails before any run} -body {
    ossamux::charge::run [file join $root build test charge] -workers -1
} -returnCodes error -result {workers must be a whole number, 0 for the default, not '-1'}

test charge-run-option {an unknown option fails} -body {
    ossamux::charge::run [file join $root build test charge] -samples 3
} -returnCodes error -match glob -result {unknown option '-samples'*}

cleanupTests
