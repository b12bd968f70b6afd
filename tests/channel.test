# ----------------------------------------------------------------------------
# channel.test    Channel capacitance, Ron, hand estimate and projection
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::channel

set scratch [file join $root build test channel]
file delete -force $scratch
file mkdir $scratch

set cases [file join $root tests cases]
set rc    [file join $cases channel_rc.spice]
set one   [file join $cases channel_one.spice]
set table [ossamux::equations::read_table [file join $root lib ossamux fit_table.txt]]
set kit   [ossamux::channel::kit ss_cold]

# Numbers within a relative tolerance
proc near {expected actual {tolerance 1e-4}} {
    if {![string is double -strict $actual]} {
        return 0
    }
    return [expr {abs($actual - $expected) <= $tolerance * abs($expected)}]
}

# Figures of one bench run as the runner returns them, on the bench's grid,
# each capacitance at cap fF, with a Ron sweep from ron_of and the bench's
# own greatest Ron
proc figures {cap ron_of {greatest ""}} {
    set figures [dict create cap_level_v $ossamux::channel::grid]
    foreach name $ossamux::channel::cap_names {
        dict set figures $name [lrepeat [llength $ossamux::channel::grid] $cap]
    }
    set levels {}
    set values {}
    for {set index 0} {$index < 181} {incr index} {
        set level [format %.2f [expr {0.01 * $index}]]
        lappend levels $level
        lappend values [apply $ron_of $level]
    }
    dict set figures ron_level_v $levels
    dict set figures ron_ohm $values
    if {$greatest eq ""} {
        set pairs {}
        foreach level $levels value $values {
            lappend pairs $level $value
        }
        set greatest [ossamux::equations::greatest $pairs]
    }
    dict set figures ron_max_ohm [list [lindex $greatest 1]]
    dict set figures ron_max_level_v [list [lindex $greatest 0]]
    dict set figures ron_mid_ohm [list [apply $ron_of 0.90]]
    return $figures
}

# Ron of two unequal peaks, at 0.5 V and at 1.2 V
set peaks {{first second} {
    list {level} [string map [list FIRST $first SECOND $second] {
        expr {100.0 + FIRST * exp(-1.0 * (($level - 0.5) / 0.05) ** 2)
            + SECOND * exp(-1.0 * (($level - 1.2) / 0.05) ** 2)}
    }]
}}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

test channel-netlist-missing {a netlist that is not there fails} -body {
    ossamux::channel::netlist [file join $cases channel_nothing.spice] mux_channel
} -returnCodes error -match glob -result {netlist */channel_nothing.spice cannot be read}

test channel-netlist-no-cell {a netlist without the cell fails} -body {
    ossamux::channel::netlist $rc mux_channel
} -returnCodes error -match glob -result {netlist */channel_rc.spice holds no subcircuit mux_channel}

test channel-netlist-ports {a cell with its ports in another order fails} -body {
    ossamux::channel::netlist $rc rc_turned
} -returnCodes error -match glob -result {subcircuit rc_turned of * has the ports 'out in sel vdd vss', not 'in out sel vdd vss'}

test channel-netlist-flat {the schematic flattens to the driver and the switch} -body {
    set parts [ossamux::channel::netlist [file join $root build cells mux_channel.spice] mux_channel]
    set main {}
    foreach device [dict get $parts devices] {
        if {[dict get $device name] eq "xswitch.xn_main"} {
            set main [lmap key {d g s b count w ad} {dict get $device $key}]
        }
    }
    list [llength [dict get $parts devices]] [llength [dict get $parts capacitors]] $main
} -result {27 0 {in en out xswitch.nbody 16 5.0 0.7}}

test channel-netlist-element {an element the hand estimate does not read fails} -body {
    ossamux::channel::netlist $one one_diode
} -returnCodes error -result {d1: element kind 'd' is not read by the hand estimate}

test channel-net {pieces and instances name their net} -body {
    lmap node {out__label4xt13 en_b__a_2177_1664t6 xswitch.nbody vdd xdriver.inv1} {
        ossamux::channel::Net $node
    }
} -result {out en_b nbody vdd inv1}

test channel-number {scale suffixes, and a garbled value fails} -body {
    list [ossamux::channel::Number 1p] [ossamux::channel::Number 2meg] \
        [ossamux::channel::Number 5.00525e-17] [catch {ossamux::channel::Number 1x}]
} -result {1e-12 2000000.0 5.00525e-17 1}

# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

test channel-kit-ss-cold {junction, overlap and MIM parameters of ss with high capacitance} -body {
    list [near 1.55e-3 [dict get $kit nfet cjs]] [near 7.871e-4 [dict get $kit pfet cjs]] \
        [near [expr {2.38232788e-10 * 1.55e-3 / 1.35e-3}] [dict get $kit nfet cjswgs]] \
        [near [expr {2.449068e-10 / (4.3e-9 / 4.148e-9)}] [dict get $kit nfet cgso]] \
        [dict get $kit nfet mjs] [near 2.23e-15 [dict get $kit mim ca]] \
        [near 2.45e-7 [dict get $kit mim dw]] [near 4.631e-16 [dict get $kit pwell cj]]
} -result {1 1 1 1 0.44 1 1 1}

test channel-kit-nokit {a kit that is not there fails} -body {
    ossamux::channel::kit ss_cold -kit nokit
} -returnCodes error -match glob -result {model library */nokit/* cannot be read (kit 'nokit')}

test channel-evaluate {the kit's expressions, with the Monte Carlo terms at 0} -body {
    near 2.5e-15 [ossamux::channel::Evaluate {{2e-15+corner_factor*0.5e-15} + mc*GAUSS(0,0.027,1)} \
        [dict create corner_factor 1 mc 1]] 1e-12
} -result 1

test channel-evaluate-unknown {a name the kit does not define fails} -body {
    ossamux::channel::Evaluate {{1e-3*nothing}} [dict create]
} -returnCodes error -result {kit parameter nothing is not defined}

test channel-model-bins {bins that agree give one expression} -body {
    set card [ossamux::channel::ModelCard [file join $cases channel_bins.spice] \
        sky130_fd_pr__nfet_01v8 {cjs mjs}]
    ossamux::channel::Evaluate [dict get $card cjs] [dict create scale_cj 2]
} -result 0.002

test channel-model-bins-differ {bins that give two values fail} -body {
    ossamux::channel::ModelCard [file join $cases channel_bins.spice] sky130_fd_pr__pfet_01v8 {cjs mjs}
} -returnCodes error -match glob -result {*the bins of sky130_fd_pr__pfet_01v8 give cjs as 1e-3 and 2e-3}

# ----------------------------------------------------------------------------
# Hand estimate
# ----------------------------------------------------------------------------

# Worked at ss_cold and 27 C against the model's tnom of 30 C: 1 um2 of
# drain at 1.55 fF/um2 x 0.99762 over (1 + 0.9 / 0.73269)^0.44 = 1.08688 fF,
# 1 um of gate edge at 0.27353 fF/um over (1 + 0.9 / 0.95578)^0.8 =
# 0.16087 fF, and 1 um of overlap at 0.23625 + 0.00141 fF/um.
test channel-hand-junction {an off nfet's out side against the worked number} -body {
    set terms [ossamux::channel::hand [ossamux::channel::netlist $one one_off] $kit $table \
        ss_cold off out 0.9]
    list [near 1.24775e-15 [dict get $terms junction] 2e-4] \
        [near 0.23766e-15 [dict get $terms overlap] 2e-4] \
        [expr {[dict get $terms channel] < 1e-24}] [near 1.48541e-15 [dict get $terms total] 2e-4]
} -result {1 1 1 1}

test channel-hand-bias {a deeper reverse bias gives less junction capacitance} -body {
    set parts [ossamux::channel::netlist $one one_off]
    expr {[dict get [ossamux::channel::hand $parts $kit $table ss_cold off out 1.6] junction]
        < [dict get [ossamux::channel::hand $parts $kit $table ss_cold off out 0.2] junction]}
} -result 1

# Driven on in, the well follows: the in-side junction drops out, the
# out-side one counts at 0 V (1.54631 + 0.27353 fF), and so does the
# gate-to-body depletion, Cox W L (n - 1) / n = 1.7801 fF / 3 of the off
# nfet and the share of the tie that is not inverted.
test channel-hand-well {a switched well moves with in} -body {
    set parts [ossamux::channel::netlist $one one_well]
    set in [ossamux::channel::hand $parts $kit $table ss_cold selected in 0.9]
    set out [ossamux::channel::hand $parts $kit $table ss_cold selected out 0.9]
    list [near 1.81984e-15 [dict get $in junction] 2e-4] [near 0.63526e-15 [dict get $in body] 1e-3] \
        [near [expr {3 * 0.23766e-15}] [dict get $in overlap] 2e-4] [dict get $in wiring] \
        [near 1e-12 [dict get $out wiring]] [dict get $out body]
} -result {1 1 1 0.0 1 0.0}

test channel-hand-state {an off channel is not driven on in} -body {
    ossamux::channel::hand [ossamux::channel::netlist $one one_off] $kit $table ss_cold off in 0.9
} -returnCodes error -result {the off channel is not driven on 'in'}

test channel-hand-wells-needed {capacitance on a switched well needs the drawn wells} -setup {
    set path [file join $scratch well_cap.spice]
    set handle [open $path w]
    puts $handle ".subckt well_cap in out sel vdd vss"
    puts $handle "xn in vss out nb sky130_fd_pr__nfet_01v8 w=1 l=0.25"
    puts $handle "xtie nb vdd in nb sky130_fd_pr__nfet_01v8 w=1 l=0.25"
    puts $handle "cwell nb__piece vdd 10f"
    puts $handle "ccouple out nb__piece 5f"
    puts $handle ".ends"
    close $handle
} -body {
    ossamux::channel::hand [ossamux::channel::netlist $path well_cap] $kit $table ss_cold selected in 0.9
} -returnCodes error -result {the netlist carries capacitance on the switched wells, so the drawn wells are needed}

test channel-hand-drawn-wells {drawn wells add Magic's 0.12 fF/um2 while the channel is selected} -setup {
    set path [file join $scratch well_cap.spice]
} -body {
    set drawn [dict create pwell {area 100.0 perimeter 40.0} pbody {area 50.0 perimeter 30.0}]
    set terms [ossamux::channel::hand [ossamux::channel::netlist $path well_cap] $kit $table \
        ss_cold selected in 0.9 -wells $drawn]
    list [near 18e-15 [dict get $terms wells]] [near 10e-15 [dict get $terms netlist_wells]] \
        [expr {[dict get $terms kit_wells] > [dict get $terms wells]}]
} -result {1 1 1}

test channel-hand-well-coupling {a capacitor from out to a well is wiring in either state} -setup {
    set path [file join $scratch well_cap.spice]
} -body {
    set parts [ossamux::channel::netlist $path well_cap]
    set drawn [dict create pwell {area 100.0 perimeter 40.0} pbody {area 50.0 perimeter 30.0}]
    set off [ossamux::channel::hand $parts $kit $table ss_cold off out 0.9]
    set in [ossamux::channel::hand $parts $kit $table ss_cold selected in 0.9 -wells $drawn]
    list [near 5e-15 [dict get $off wiring]] [dict get $off netlist_wells] [near 5e-15 [dict get $in wiring]]
} -result {1 0.0 1}

# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

test channel-table-greatest-second {the greater Ron peak is found when it comes second} -body {
    set table [ossamux::channel::table [figures 300 [apply $peaks 50 80]]]
    list [dict get $table ron_max_level] [format %.1f [dict get $table ron_max]]
} -result {1.20 180.0}

test channel-table-greatest-first {the greater Ron peak is found when it comes first} -body {
    set table [ossamux::channel::table [figures 300 [apply $peaks 80 50]]]
    list [dict get $table ron_max_level] [format %.1f [dict get $table ron_max]]
} -result {0.50 180.0}

test channel-table-disagree {a bench whose greatest Ron is not the sweep's fails} -body {
    ossamux::channel::table [figures 300 [apply $peaks 80 50] {1.20 150.0}]
} -returnCodes error -match glob -result {the greatest Ron of the sweep, * at 0.50 V, is not the bench's 150.0 Ohm at 1.20 V}

test channel-table-garbled {a garbled capacitance fails} -body {
    set figures [figures 300 [apply $peaks 80 50]]
    dict set figures off_ff_10m [lreplace [dict get $figures off_ff_10m] 3 3 2.7e+02,0]
    ossamux::channel::table $figures
} -returnCodes error -result {figure off_ff_10m is not a number: '2.7e+02,0'}

test channel-table-short {a level read fewer times than the grid fails} -body {
    set figures [figures 300 [apply $peaks 80 50]]
    dict set figures in_low_ff_1m [lrange [dict get $figures in_low_ff_1m] 1 end]
    ossamux::channel::table $figures
} -returnCodes error -result {figure in_low_ff_1m is printed 64 times, not 65}

test channel-table-missing {a missing figure fails} -body {
    set figures [figures 300 [apply $peaks 80 50]]
    ossamux::channel::table [dict remove $figures ron_mid_ohm]
} -returnCodes error -result {figure ron_mid_ohm is missing}

test channel-level-off-grid {a level the bench did not read fails} -body {
    ossamux::channel::at_level [ossamux::channel::table [figures 300 [apply $peaks 80 50]]] 1.135
} -returnCodes error -result {no capacitance was read at 1.135 V}

test channel-flatness {the greatest change from 10 MHz is found with its level} -body {
    set table [ossamux::channel::table [figures 300 [apply $peaks 80 50]]]
    dict set table caps 1.10 off_ff_1m 306e-15
    dict set table caps 0.90 off_ff_1m 297e-15
    ossamux::channel::flatness $table off 1m $ossamux::channel::grid
} -match glob -result {1.10 0.0200000000000*}

# ----------------------------------------------------------------------------
# Projection
# ----------------------------------------------------------------------------

# 100 Ohm into 1 pF + 3 pF and 200 Ohm into 1 pF + 7 x 0.2 pF + 0.6 pF is
# 1 ns, or 159.155 MHz.
test channel-projection-worked {the Elmore projection against a worked number} -body {
    set result [ossamux::channel::projection 100 200 1e-12 0.6e-12 0.2e-12 1e-12 7]
    list [near 1e-9 [dict get $result tau]] [near 159.155e6 [dict get $result f3db] 1e-5] \
        [near 3e-12 [dict get $result out_total]]
} -result {1 1 1}

test channel-projection-garbled {a projection of a figure that is not a number fails} -body {
    ossamux::channel::projection 100 nan 1e-12 0.6e-12 0.2e-12 1e-12 7
} -returnCodes error -result {Ron 'nan' is not a number}

test channel-mim-nominal {22.2 um of nominal MIM is 2 fF/um2 on 22.35 um squared} -body {
    near 999.045e-15 [ossamux::channel::mim [dict create mim {ca 2e-15 dw 1.5e-7}] 22.2] 1e-9
} -result 1

test channel-least-second {the least projection is found when it comes second} -body {
    set table [ossamux::channel::table [figures 300 [apply $peaks 50 80]]]
    lassign [ossamux::channel::least_projection $table 90 1.1e-12] level
    set level
} -result 1.20

test channel-least-first {the least projection is found when it comes first} -body {
    set table [ossamux::channel::table [figures 300 [apply $peaks 80 50]]]
    dict set table caps 0.40 off_ff_10m 1e-12
    lassign [ossamux::channel::least_projection $table 90 1.1e-12] level
    set level
} -result 0.40

# ----------------------------------------------------------------------------
# Drawn wells
# ----------------------------------------------------------------------------

proc drawn {name args} {
    global root scratch
    set gds [file join $scratch $name.gds]
    exec klayout -zz -r [file join $root tests cases channel_wells.py] -rd out=$gds {*}$args
    return [ossamux::channel::wells $gds probe [file join $scratch $name]]
}

test channel-wells-second {the pbody well is the one of most p+ diffusion, found second} -body {
    set found [drawn plain]
    lmap key {dnwell pwell pbody} {
        lmap field {area perimeter} {format %.1f [dict get $found $key $field]}
    }
} -result {{400.0 80.0} {256.0 64.0} {80.0 36.0}}

test channel-wells-first {the pbody well is the one of most p+ diffusion, found first} -body {
    set found [drawn swapped -rd swap=1]
    list [format %.1f [dict get $found pbody area]] [format %.1f [dict get $found pbody pdiff]]
} -result {36.0 25.0}

test channel-wells-no-cell {a layout without the cell fails} -body {
    ossamux::channel::wells [file join $scratch plain.gds] tg_switch [file join $scratch nocell]
} -returnCodes error -match glob -result {well measurement of * failed: *holds no cell tg_switch*}

test channel-wells-missing {a layout that is not there fails} -body {
    ossamux::channel::wells [file join $scratch nothing.gds] probe [file join $scratch nothing]
} -returnCodes error -match glob -result {layout */nothing.gds cannot be read}

test channel-wells-garbled {a garbled measurement line fails} -setup {
    set path [file join $scratch garbled.txt]
    set handle [open $path w]
    puts $handle "dnwell 400 80 0\npwell 256 sixty-four 0\nnwell 80 36 24"
    close $handle
} -body {
    ossamux::channel::read_wells $path
} -returnCodes error -match glob -result {*:2: perimeter 'sixty-four' is not a number}

test channel-wells-no-pwell {a layout without an isolated p-well fails} -setup {
    set path [file join $scratch flat.txt]
    set handle [open $path w]
    puts $handle "dnwell 0 0 0\npwell 0 0 0\nnwell 80 36 24"
    close $handle
} -body {
    ossamux::channel::read_wells $path
} -returnCodes error -match glob -result {*: the layout holds no isolated p-well in deep n-well}

# ----------------------------------------------------------------------------
# Read-out on known capacitors
# ----------------------------------------------------------------------------

set readout [ossamux::channel::measure [file join $scratch readout] -corners ss_cold -workers 2 \
    -netlists [list one $rc rc_one double $rc rc_double]]

test channel-readout-one {1 pF on out reads 1 pF within 1 %, off and selected} -body {
    set run [dict get $readout one ss_cold]
    set verdicts {}
    foreach level {0.2 0.9 1.13 1.6} {
        set c [ossamux::channel::at_level $run $level]
        lappend verdicts [dict get [ossamux::bench::compare [dict get $c off] 1e-12 0.01] verdict] \
            [dict get [ossamux::bench::compare [dict get $c out] 1e-12 0.01] verdict] \
            [dict get [ossamux::bench::compare [dict get $c in] 0.5e-12 0.01] verdict]
    }
    lsort -unique $verdicts
} -result pass

test channel-readout-double {2 pF on out fails against 1 pF} -body {
    set c [ossamux::channel::at_level [dict get $readout double ss_cold] 0.9]
    list [dict get [ossamux::bench::compare [dict get $c off] 1e-12 0.01] verdict] \
        [format %.3f [expr {1e12 * [dict get $c off]}]]
} -result {FAIL 2.000}

test channel-readout-ron {the stand-in's Ron peak of 150 Ohm at 1.1 V} -body {
    set run [dict get $readout one ss_cold]
    list [format %.3f [dict get $run ron_max]] [dict get $run ron_max_level] \
        [format %.3f [dict get $run ron_mid]] [format %.3f [ossamux::channel::ron_at $run 0.2]]
} -result {150.000 1.10 100.916 100.000}

test channel-readout-no-cell {a run on a netlist without the cell fails before any run} -body {
    ossamux::channel::measure [file join $scratch nocell] -corners ss_cold -workers 1 \
        -netlists [list one $rc mux_channel]
} -returnCodes error -match glob -result {netlist */channel_rc.spice holds no subcircuit mux_channel}

test channel-cli-missing {the command fails on a netlist that is not there} -body {
    set status [catch {exec tclsh [file join $root bin ossamux] channel \
        -netlist [file join $cases channel_nothing.spice] -out [file join $scratch cli]} message]
    list $status [string match "*channel_nothing.spice cannot be read*" $message]
} -result {1 1}

cleanupTests
