# ----------------------------------------------------------------------------
# sizing.test    Switch budgets, candidate sizes and the proposal
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::sizing

set cases [file join $root tests cases]
set scratch [file join $root build test sizing]
file delete -force $scratch
file mkdir $scratch

set table [ossamux::equations::read_table [file join $root lib ossamux fit_table.txt]]
set base [ossamux::sizes::load [file join $root cells sizes.txt]]
set switch_keys {nfet_w nfet_fingers pfet_w pfet_fingers nfet_dummy_w nfet_dummy_fingers
    pfet_dummy_w pfet_dummy_fingers}

# Budget figures at half limits
proc passing {} {
    set result [dict create]
    dict for {name budget} [ossamux::sizing::budgets] {
        dict set result $name [expr {[dict get $budget limit] / 2.0}]
    }
    return $result
}

# One candidate's figures by corner
proc figures {args} {
    set row {ron_max 300.0 ron_level 0.9 ron_mid 250.0 mismatch 0.6 leakage 1.1e-10
        leakage_n 1e-10 leakage_p 1e-11 channel 2e-13 out_load 2.4e-12}
    set result [dict create]
    foreach corner {tt ss_hot ss_cold ff_hot} {
        dict set result $corner $row
    }
    foreach {name value} $args {
        set corner [dict get [ossamux::sizing::budgets] $name corner]
        set key [dict get {ron_cold ron_max ron_hot ron_max ron_mid ron_mid
            mismatch mismatch leakage_n leakage_n leakage_p leakage_p out_load out_load} $name]
        dict set result $corner $key $value
    }
    return $result
}

proc widths {candidates} {
    lmap sizes $candidates {format %s/%s [dict get $sizes nfet_w] [dict get $sizes pfet_w]}
}

proc lines {path} {
    set handle [open $path r]
    set result [split [read -nonewline $handle] \n]
    close $handle
    return $result
}

# The proposal takes seconds, so it is made once and kept.
proc proposal {} {
    global table base kept
    if {![info exists kept]} {
        set kept [ossamux::sizing::propose $table $base]
    }
    return $kept
}

# ----------------------------------------------------------------------------
# Budgets
# ----------------------------------------------------------------------------

test sizing-1.1 {seven budgets, each at its corner} -body {
    set result {}
    dict for {name budget} [ossamux::sizing::budgets] {
        lappend result $name [dict get $budget corner] [dict get $budget limit]
    }
    set result
} -result {ron_cold ss_cold 900 ron_hot ss_hot 900 ron_mid tt 450 mismatch tt 1.2 leakage_n ff_hot 1.2e-9 leakage_p ff_hot 0.5e-9 out_load ss_hot 6.5e-12}

test sizing-1.2 {each budget carries its unit and source} -body {
    set result {}
    dict for {name budget} [ossamux::sizing::budgets] {
        lappend result [dict get $budget unit] [expr {[string length [dict get $budget source]] > 0}]
    }
    set result
} -result {Ohm 1 Ohm 1 Ohm 1 % 1 A 1 A 1 F 1}

# ----------------------------------------------------------------------------
# Judging figures
# ----------------------------------------------------------------------------

test sizing-2.1 {figures at half the limits meet every budget} -body {
    ossamux::sizing::judge [passing]
} -result {}

set number 1
dict for {name budget} [ossamux::sizing::budgets] {
    set limit [dict get $budget limit]
    incr number
    test sizing-2.$number "$name just past its limit is a miss with its excess" -body {
        set misses [ossamux::sizing::judge [dict replace [passing] $name [expr {$limit * (1.0 + 1e-6)}]]]
        list [dict keys $misses] [format %.6f [expr {[dict get $misses $name] * 1e6}]]
    } -result [list $name 1.000000]
    incr number
    test sizing-2.$number "$name just under its limit passes" -body {
        ossamux::sizing::judge [dict replace [passing] $name [expr {$limit * (1.0 - 1e-6)}]]
    } -result {}
}

test sizing-2.20 {a figure at its limit passes} -body {
    ossamux::sizing::judge [dict replace [passing] ron_mid 450]
} -result {}

test sizing-2.21 {two misses are both named} -body {
    set misses [ossamux::sizing::judge [dict replace [passing] leakage_n 2.4e-9 ron_cold 990.0]]
    list [lsort [dict keys $misses]] [format %.3f [dict get $misses leakage_n]] \
        [format %.3f [dict get $misses ron_cold]]
} -result {{leakage_n ron_cold} 1.000 0.100}

test sizing-2.26 {a figure below 0 fails} -body {
    ossamux::sizing::judge [dict replace [passing] leakage_p -1e-10]
} -returnCodes error -result {figure leakage_p is below 0: -1e-10}

test sizing-2.22 {a figure written as a whole number keeps its excess} -body {
    format %.3f [dict get [ossamux::sizing::judge [dict replace [passing] ron_cold 990]] ron_cold]
} -result 0.100

test sizing-2.23 {figures beyond the budgets are passed over} -body {
    ossamux::sizing::judge [dict replace [passing] ron_level 0.7 channel 1e-9]
} -result {}

test sizing-2.24 {a missing figure fails} -body {
    ossamux::sizing::judge [dict remove [passing] out_load]
} -returnCodes error -result {figure out_load is missing}

test sizing-2.25 {a figure that is not a number fails} -body {
    ossamux::sizing::judge [dict replace [passing] mismatch high]
} -returnCodes error -result {figure mismatch is not a number: 'high'}

test sizing-2.27 {a nan figure fails} -body {
    ossamux::sizing::judge [dict replace [passing] ron_hot nan]
} -returnCodes error -result {figure ron_hot is not a number: 'nan'}

# ----------------------------------------------------------------------------
# Resizing
# ----------------------------------------------------------------------------

test sizing-3.1 {main widths round up to pairs of fingers} -body {
    set sizes [ossamux::sizing::resize $base 5 161 241 80 125]
    dict get [dict filter $sizes key nfet_w nfet_fingers pfet_w pfet_fingers]
} -result {nfet_w 170 nfet_fingers 34 pfet_w 250 pfet_fingers 50}

test sizing-3.2 {a whole number of pairs is kept} -body {
    set sizes [ossamux::sizing::resize $base 5 160.0 250 80 125]
    dict get [dict filter $sizes key nfet_w nfet_fingers pfet_w pfet_fingers]
} -result {nfet_w 160 nfet_fingers 32 pfet_w 250 pfet_fingers 50}

test sizing-3.3 {less than a pair is one pair} -body {
    set sizes [ossamux::sizing::resize $base 5 3 0.5 0 0]
    dict get [dict filter $sizes key nfet_w nfet_fingers pfet_w pfet_fingers]
} -result {nfet_w 10 nfet_fingers 2 pfet_w 10 pfet_fingers 2}

test sizing-3.12 {exactly one pair stays one pair, and just past it is two} -body {
    set sizes [ossamux::sizing::resize $base 5 10 10.5 0 0]
    dict get [dict filter $sizes key nfet_w nfet_fingers pfet_w pfet_fingers]
} -result {nfet_w 10 nfet_fingers 2 pfet_w 20 pfet_fingers 4}

test sizing-3.4 {dummies round to the nearest whole finger} -body {
    set sizes [ossamux::sizing::resize $base 5 160 250 82.4 127.6]
    dict get [dict filter $sizes key nfet_dummy* pfet_dummy*]
} -result {nfet_dummy_w 80 nfet_dummy_fingers 16 pfet_dummy_w 130 pfet_dummy_fingers 26}

test sizing-3.5 {dummy widths given as whole numbers round the same way} -body {
    set sizes [ossamux::sizing::resize $base 5 160 250 83 128]
    dict get [dict filter $sizes key nfet_dummy* pfet_dummy*]
} -result {nfet_dummy_w 85 nfet_dummy_fingers 17 pfet_dummy_w 130 pfet_dummy_fingers 26}

test sizing-3.6 {no dummy width gives no dummy fingers} -body {
    set sizes [ossamux::sizing::resize $base 5 160 250 0 1]
    dict get [dict filter $sizes key nfet_dummy* pfet_dummy*]
} -result {nfet_dummy_w 0 nfet_dummy_fingers 0 pfet_dummy_w 0 pfet_dummy_fingers 0}

test sizing-3.7 {fingers of 2.5 um} -body {
    set sizes [ossamux::sizing::resize $base 2.5 11 20 6 6.5]
    dict get [dict filter $sizes key nfet_w nfet_fingers pfet_w pfet_fingers nfet_dummy* pfet_dummy*]
} -result {nfet_w 15 nfet_fingers 6 pfet_w 20 pfet_fingers 8 nfet_dummy_w 5 nfet_dummy_fingers 2 pfet_dummy_w 7.5 pfet_dummy_fingers 3}

test sizing-3.8 {every other size is kept} -body {
    set sizes [ossamux::sizing::resize $base 5 161 241 80 125]
    expr {[dict remove $sizes {*}$switch_keys] eq [dict remove $base {*}$switch_keys]}
} -result 1

test sizing-3.9 {a hundred pairs is the most} -body {
    dict get [ossamux::sizing::resize $base 5 1000 995 0 0] pfet_fingers
} -result 200

test sizing-3.10 {more than a hundred pairs of nfet fails} -body {
    ossamux::sizing::resize $base 5 1000.5 250 0 0
} -returnCodes error -result {nfet_w of 1000.5 um needs more than 100 finger pairs}

test sizing-3.11 {more than a hundred pairs of pfet fails} -body {
    ossamux::sizing::resize $base 5 160 1010 0 0
} -returnCodes error -result {pfet_w of 1010 um needs more than 100 finger pairs}

# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------

set centre [ossamux::sizing::resize $base 5 160 250 80 125]
set pool [ossamux::sizing::candidates $centre 5 0.1 {0.5 0.5}]

test sizing-4.1 {a three by three grid around the centre} -body {
    widths $pool
} -result {140/220 140/250 140/280 160/220 160/250 160/280 180/220 180/250 180/280}

test sizing-4.2 {no candidate is given twice} -body {
    set keys [lmap sizes $pool {join [lmap key $switch_keys {dict get $sizes $key}] /}]
    expr {[llength $keys] == [llength [lsort -unique $keys]] && [llength $keys] <= 9}
} -result 1

test sizing-4.3 {every main finger count is even} -body {
    lsort -unique [concat {*}[lmap sizes $pool {
        list [expr {[dict get $sizes nfet_fingers] % 2}] [expr {[dict get $sizes pfet_fingers] % 2}]}]]
} -result 0

test sizing-4.4 {steps are at least two fingers} -body {
    set faults {}
    foreach fraction {0.2 0.1 0.05 0.01 0.0} {
        set grid [ossamux::sizing::candidates $centre 5 $fraction {0.5 0.5}]
        foreach key {nfet_w pfet_w} {
            set values [lsort -real -unique [lmap sizes $grid {dict get $sizes $key}]]
            foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
                if {$high - $low < 10 - 1e-9} {
                    lappend faults "$fraction $key $low $high"
                }
            }
        }
    }
    set faults
} -result {}

test sizing-4.5 {dummies keep their shares of the main widths} -body {
    lmap sizes [ossamux::sizing::candidates $centre 5 0.2 {0.5 0.4}] {
        format %s/%s [dict get $sizes nfet_dummy_w] [dict get $sizes pfet_dummy_w]
    }
} -result {65/80 65/100 65/120 80/80 80/100 80/120 95/80 95/100 95/120}

test sizing-4.6 {widths under a pair are dropped} -body {
    widths [ossamux::sizing::candidates [ossamux::sizing::resize $base 5 10 10 5 5] 5 0.1 {0.5 0.5}]
} -result {10/10 10/20 20/10 20/20}

test sizing-4.7 {a centre off the pair grid rounds up} -body {
    set odd [dict replace $centre nfet_w 155 nfet_fingers 31]
    widths [ossamux::sizing::candidates $odd 5 0.05 {0.5 0.5}]
} -result {150/240 150/250 150/260 160/240 160/250 160/260 170/240 170/250 170/260}

# ----------------------------------------------------------------------------
# Choosing
# ----------------------------------------------------------------------------

set small [ossamux::sizing::resize $base 5 150 240 75 120]
set large [ossamux::sizing::resize $base 5 170 260 85 130]

test sizing-5.1 {of two that meet every budget the smaller is kept, smaller first} -body {
    ossamux::sizing::choose [list $small $large] [list [figures] [figures]]
} -result 0

test sizing-5.2 {of two that meet every budget the smaller is kept, smaller last} -body {
    ossamux::sizing::choose [list $large $small] [list [figures] [figures]]
} -result 1

test sizing-5.3 {one that meets every budget beats a smaller one that misses} -body {
    list [ossamux::sizing::choose [list $small $large] [list [figures ron_mid 460.0] [figures]]] \
        [ossamux::sizing::choose [list $large $small] [list [figures] [figures out_load 7e-12]]]
} -result {1 0}

test sizing-5.4 {of equal areas the first is kept} -body {
    set other [dict replace $small nfet_w 160 pfet_w 230 nfet_fingers 32 pfet_fingers 46]
    ossamux::sizing::choose [list $other $small] [list [figures] [figures]]
} -result 0

test sizing-5.5 {with none met the least worst excess is kept, least first} -body {
    ossamux::sizing::choose [list $large $small] \
        [list [figures ron_hot 936.0 leakage_n 1.248e-9] [figures mismatch 1.272]]
} -result 0

test sizing-5.6 {with none met the least worst excess is kept, least last} -body {
    ossamux::sizing::choose [list $small $large] \
        [list [figures mismatch 1.272] [figures ron_hot 936.0 leakage_n 1.248e-9]]
} -result 1

test sizing-5.7 {each budget is read at its own corner} -body {
    set figures [figures]
    dict set figures ff_hot ron_max 5000
    dict set figures tt leakage_n 1e-6
    ossamux::sizing::choose [list $large $small] \
        [list [figures] $figures]
} -result 1

test sizing-5.8 {a miss written as a whole number keeps its excess when choosing} -body {
    ossamux::sizing::choose [list $small $large] [list [figures ron_hot 990] [figures mismatch 1.26]]
} -result 1

test sizing-5.9 {of equal areas the one further inside its budgets is kept, first} -body {
    set other [dict replace $small nfet_w 160 pfet_w 230 nfet_fingers 32 pfet_fingers 46]
    ossamux::sizing::choose [list $other $small] [list [figures ron_cold 850.0] [figures ron_cold 880.0]]
} -result 0

test sizing-5.10 {of equal areas the one further inside its budgets is kept, last} -body {
    set other [dict replace $small nfet_w 160 pfet_w 230 nfet_fingers 32 pfet_fingers 46]
    ossamux::sizing::choose [list $other $small] [list [figures mismatch 1.19] [figures mismatch 1.1]]
} -result 1

test sizing-5.11 {the share of a limit is the greatest over the budgets, in both orders} -body {
    set low [ossamux::sizing::at_budgets [figures ron_cold 450.0 mismatch 1.08]]
    set high [ossamux::sizing::at_budgets [figures ron_cold 810.0 mismatch 0.6]]
    list [format %.6f [ossamux::sizing::Usage $low]] [format %.6f [ossamux::sizing::Usage $high]]
} -result {0.900000 0.900000}

# ----------------------------------------------------------------------------
# Sweep deck and mismatch
# ----------------------------------------------------------------------------

test sizing-8.1 {the sweep deck holds each candidate with its six cases} -body {
    set bench [ossamux::sizing::Bench tt [list $small $large]]
    set body [dict get $bench body]
    set found {}
    foreach index {0 1} {
        lappend found [llength [lsearch -all $body ".subckt tg_$index *"]]
        foreach case {xon xweak_n xweak_p xll xlh xc} {
            lappend found [llength [lsearch -all $body "${case}_$index *"]]
        }
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test sizing-8.2 {the weak cases take 1 mV off each gate, and the off cases swap the rails} -body {
    set body [dict get [ossamux::sizing::Bench tt [list $small]] body]
    list [lsearch -inline $body "xweak_n_0 *"] [lsearch -inline $body "xweak_p_0 *"] \
        [lsearch -inline $body "vweak_n *"] [lsearch -inline $body "vweak_p *"] \
        [lsearch -inline $body "xll_0 *"] [lsearch -inline $body "xlh_0 *"]
} -result {{xweak_n_0 in oweak_n_0 weak_n 0 vdd 0 tg_0} {xweak_p_0 in oweak_p_0 vdd weak_p vdd 0 tg_0} {vweak_n weak_n 0 dc {vdd - 0.001}} {vweak_p weak_p 0 dc 0.001} {xll_0 ll_0 high 0 vdd vdd 0 tg_0} {xlh_0 lh_0 low 0 vdd vdd 0 tg_0}}

test sizing-8.3 {the sweep deck prints every figure and writes the Ron curves} -body {
    set control [dict get [ossamux::sizing::Bench ss_cold [list $small $large]] control]
    list [llength [lsearch -all $control {echo "*}]] [lsearch -inline $control "wrdata *"] \
        [lsearch -inline $control "dc *"]
} -result {20 {wrdata sizing_ss_cold_ron.txt r_0 r_1} {dc vin 0 1.8 0.01}}

test sizing-8.4 {the spread is Pelgrom's sigma times the slope, by hand} -body {
    set sigma [ossamux::pelgrom::sigma_vth sky130_fd_pr__nfet_01v8 5 0.25 [dict get $small nfet_fingers]]
    set hand [expr {100.0 * sqrt(2.0) * 0.004 * $sigma / 0.01}]
    set tool [ossamux::sizing::Spread $small 0.01 0.004 0.0]
    expr {abs($tool / $hand - 1.0) < 1e-9}
} -result 1

test sizing-8.5 {the pfet slope adds in quadrature} -body {
    set only_n [ossamux::sizing::Spread $small 0.01 0.004 0.0]
    set only_p [ossamux::sizing::Spread $small 0.01 0.0 0.004]
    set both [ossamux::sizing::Spread $small 0.01 0.004 0.004]
    expr {abs($both - hypot($only_n, $only_p)) < 1e-9 * $both}
} -result 1

test sizing-8.6 {a switch that does not conduct fails} -body {
    ossamux::sizing::Spread $small 0.0 0.004 0.0
} -returnCodes error -result {the switch does not conduct at mid-rail}

# ----------------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------------

test sizing-6.1 {the switch rows are rewritten and every other line kept} -body {
    set source [file join $root cells sizes.txt]
    set target [ossamux::sizing::write_sizes $source [file join $scratch rows sizes.txt] $large]
    set faults {}
    foreach old [lines $source] new [lines $target] {
        set key [lindex $old 0]
        if {$key in $switch_keys} {
            if {[lindex $new 0] ne $key || [lindex $new 1] ne [dict get $large $key]} {
                lappend faults $new
            }
        } elseif {$new ne $old} {
            lappend faults $new
        }
    }
    list [expr {[llength [lines $source]] == [llength [lines $target]]}] $faults
} -result {1 {}}

test sizing-6.2 {the written file loads with the new sizes} -body {
    set target [ossamux::sizing::write_sizes [file join $root cells sizes.txt] \
        [file join $scratch load sizes.txt] $large]
    expr {[ossamux::sizes::load $target] eq $large}
} -result 1

test sizing-6.3 {the name column keeps its width} -body {
    set target [ossamux::sizing::write_sizes [file join $root cells sizes.txt] \
        [file join $scratch column sizes.txt] $large]
    lsearch -inline -all -regexp [lines $target] {^[np]fet(_dummy)?_w }
} -result {{nfet_w                170} {pfet_w                260} {nfet_dummy_w          85} {pfet_dummy_w          130}}

test sizing-6.4 {a source without a switch row fails and writes nothing} -body {
    set target [file join $scratch missing sizes.txt]
    list [catch {ossamux::sizing::write_sizes [file join $cases sizes_switch_missing.txt] $target $large} message] \
        $message [file exists $target]
} -match glob -result {1 {*sizes_switch_missing.txt has no row for pfet_dummy_fingers} 0}

test sizing-6.5 {a comment with a quoted word passes through} -body {
    set source [file join $cases sizes_quoted.txt]
    set target [ossamux::sizing::write_sizes $source [file join $scratch quoted sizes.txt] $large]
    lrange [lines $target] 0 6
} -result [lrange [lines [file join $cases sizes_quoted.txt]] 0 6]

# ----------------------------------------------------------------------------
# Proposal
# ----------------------------------------------------------------------------

test sizing-7.1 {proposed main finger counts are even} -body {
    set sizes [dict get [proposal] sizes]
    list [expr {[dict get $sizes nfet_fingers] % 2}] [expr {[dict get $sizes pfet_fingers] % 2}]
} -result {0 0}

test sizing-7.2 {the proposal meets every budget by its own figures} -body {
    list [dict get [proposal] misses] [dict get [proposal] notes] \
        [ossamux::sizing::judge [ossamux::sizing::at_budgets [dict get [proposal] figures]]]
} -result {{} {} {}}

test sizing-7.3 {the proposal has figures at each locked corner} -body {
    dict keys [dict get [proposal] figures]
} -result {tt ss_hot ss_cold ff_hot}

test sizing-7.4 {dummy shares lie near one half} -body {
    lmap share [dict get [proposal] dummy_share] {expr {abs($share - 0.5) <= 0.05}}
} -result {1 1}

test sizing-7.5 {proposed fingers are the table's width} -body {
    set sizes [dict get [proposal] sizes]
    lmap pair {{nfet_w nfet_fingers} {pfet_w pfet_fingers} {nfet_dummy_w nfet_dummy_fingers}
            {pfet_dummy_w pfet_dummy_fingers}} {
        ossamux::sizes::finger $sizes {*}$pair
    }
} -result {5.000 5.000 5.000 5.000}

test sizing-7.6 {one pair less of nfet misses the mismatch target} -body {
    set sizes [dict get [proposal] sizes]
    expr {[ossamux::equations::mismatch $table tt 0.9 [expr {[dict get $sizes nfet_w] - 10}] \
        [dict get $sizes pfet_w] 0.25] > 1.2}
} -result 1

test sizing-7.7 {one pair less of pfet misses a Ron target} -body {
    set sizes [dict get [proposal] sizes]
    set narrow [ossamux::sizing::resize $sizes 5 [dict get $sizes nfet_w] \
        [expr {[dict get $sizes pfet_w] - 10}] [dict get $sizes nfet_dummy_w] [dict get $sizes pfet_dummy_w]]
    set misses [ossamux::sizing::judge [ossamux::sizing::at_budgets [ossamux::sizing::estimate $table $narrow]]]
    expr {[llength [dict keys [dict filter $misses key ron_*]]] > 0}
} -result 1

test sizing-7.8 {every other size comes from the base} -body {
    set sizes [dict get [proposal] sizes]
    expr {[dict remove $sizes {*}$switch_keys] eq [dict remove $base {*}$switch_keys]}
} -result 1

cleanupTests
