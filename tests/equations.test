# ----------------------------------------------------------------------------
# equations.test    Hand equations of the switch and their table
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::equations

set cases [file join $root tests cases]
set scratch [file join $root build test equations]
file delete -force $scratch
file mkdir $scratch

set table [ossamux::equations::read_table [file join $root lib ossamux fit_table.txt]]

# Numbers within 1e-9 relative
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
                || abs($have - $want) > 1e-9 * abs($want)} {
            return 0
        }
    }
    return 1
}
customMatch near near

# Small table, nfet field replaced
proc variant {column value} {
    global cases scratch
    set handle [open [file join $cases fit_table_tt.txt] r]
    set lines [split [read -nonewline $handle] \n]
    close $handle
    set names [regexp -all -inline {\S+} [lindex $lines 4]]
    set fields [regexp -all -inline {\S+} [lindex $lines 5]]
    lset fields [lsearch -exact $names $column] $value
    lset lines 5 [join $fields "  "]
    set path [file join $scratch ${column}_$value.txt]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Input levels 0.1 V apart
proc levels {} {
    return [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18} {expr {$k * 0.1}}]
}

# One finger group alone
proc geometry {type group count width area perimeter sides} {
    set result [dict create]
    foreach t {n p} {
        foreach g {main dummy edge} {
            dict set result $t $g [dict create count 0 width 0 area 0 perimeter 0 sides 0]
        }
    }
    dict set result $type $group [dict create count $count width $width area $area \
        perimeter $perimeter sides $sides]
    return $result
}

proc thermal {temp} {
    return [expr {8.617333e-5 * ($temp + 273.15)}]
}

# Mismatch worked by hand
proc mismatch_hand {table corner vin wn wp l body} {
    set vdd 1.8
    set total 0.0
    set squares 0.0
    foreach device {nfet_01v8 pfet_01v8} w [list $wn $wp] {
        set params [dict get $table $corner $device]
        set finger [dict get $params w_um]
        set sigma [ossamux::pelgrom::sigma_vth sky130_fd_pr__$device $finger $l \
            [expr {int(round($w / $finger))}]]
        if {$device eq "nfet_01v8"} {
            set vgs [expr {$vdd - $vin}]
            set vsb [expr {$body eq "rail" ? $vin : 0.0}]
        } else {
            set vgs $vin
            set vsb [expr {$body eq "rail" ? $vdd - $vin : 0.0}]
        }
        set up [ossamux::equations::unit_conductance $params [expr {$vgs + 1e-3}] $vsb]
        set down [ossamux::equations::unit_conductance $params [expr {$vgs - 1e-3}] $vsb]
        set slope [expr {($up - $down) / 2e-3 * $w / $l}]
        set total [expr {$total + [ossamux::equations::unit_conductance $params $vgs $vsb] * $w / $l}]
        set squares [expr {$squares + ($slope * $sigma) ** 2}]
    }
    return [expr {100.0 * sqrt(2.0 * $squares) / $total}]
}

# ----------------------------------------------------------------------------
# Fitted table
# ----------------------------------------------------------------------------

test equations-1.1 {the committed table holds both devices at the four locked corners} -body {
    list [dict keys $table] [lsort -unique [concat {*}[lmap corner [dict keys $table] {
        dict keys [dict get $table $corner]}]]]
} -result {{tt ss_hot ss_cold ff_hot} {nfet_01v8 pfet_01v8}}

test equations-1.2 {a row holds every column with its corner and device} -body {
    set row [ossamux::equations::params \
        [ossamux::equations::read_table [file join $cases fit_table_tt.txt]] tt pfet_01v8]
    list [dict size $row] [dict get $row vth0_v] [dict get $row leak_high_pa_um] \
        [dict get $row corner] [dict get $row device]
} -result {19 0.894 0.00045519 tt pfet_01v8}

test equations-1.3 {the small table holds tt alone} -body {
    dict keys [ossamux::equations::read_table [file join $cases fit_table_tt.txt]]
} -result tt

test equations-1.4 {a corner missing from the table fails} -body {
    ossamux::equations::params $table sf nfet_01v8
} -returnCodes error -result {the fitted table has no corner 'sf'}

test equations-1.5 {a device missing at a corner fails} -body {
    set small [ossamux::equations::read_table [file join $cases fit_table_tt.txt]]
    dict unset small tt pfet_01v8
    ossamux::equations::params $small tt pfet_01v8
} -returnCodes error -result {the fitted table has no pfet_01v8 at corner 'tt'}

# ----------------------------------------------------------------------------
# Faulty tables
# ----------------------------------------------------------------------------

test equations-2.1 {a missing file fails} -body {
    ossamux::equations::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {fitted table */no_such_table.txt cannot be read}

test equations-2.2 {a row before the header fails} -body {
    ossamux::equations::read_table [file join $cases fit_table_no_header.txt]
} -returnCodes error -match glob \
    -result {*fit_table_no_header.txt:5: header must name the columns corner, device, temp_c, *}

test equations-2.3 {a header with two columns swapped fails} -body {
    ossamux::equations::read_table [file join $cases fit_table_wrong_header.txt]
} -returnCodes error -match glob -result {*fit_table_wrong_header.txt:5: header must name*}

test equations-2.4 {a row one field short fails} -body {
    ossamux::equations::read_table [file join $cases fit_table_short_row.txt]
} -returnCodes error -match glob -result {*fit_table_short_row.txt:7: expected 19 fields, got 18}

test equations-2.5 {a letter in a number fails} -body {
    ossamux::equations::read_table [file join $cases fit_table_garbled.txt]
} -returnCodes error -match glob -result {*fit_table_garbled.txt:6: vth0_v is not a number: '0.6B6'}

test equations-2.6 {a nan field fails} -body {
    ossamux::equations::read_table [variant gamma_sqrtv nan]
} -returnCodes error -match glob -result {*:6: gamma_sqrtv is not a number: 'nan'}

test equations-2.7 {an infinite field fails} -body {
    ossamux::equations::read_table [variant cj_ff_um2 Inf]
} -returnCodes error -match glob -result {*:6: cj_ff_um2 is not a number: 'Inf'}

test equations-2.8 {a negative infinite field fails} -body {
    ossamux::equations::read_table [variant leak_low_pa_um -inf]
} -returnCodes error -match glob -result {*:6: leak_low_pa_um is not a number: '-inf'}

test equations-2.9 {an unknown corner fails} -body {
    ossamux::equations::read_table [file join $cases fit_table_unknown_corner.txt]
} -returnCodes error -match glob -result {unknown corner 'typical', known: *}

test equations-2.10 {an unknown device fails} -body {
    ossamux::equations::read_table [file join $cases fit_table_unknown_device.txt]
} -returnCodes error -match glob -result {*fit_table_unknown_device.txt:7: unknown device 'pfet_g5v0d10v5'}

test equations-2.11 {a row given twice fails} -body {
    ossamux::equations::read_table [file join $cases fit_table_twice.txt]
} -returnCodes error -match glob -result {*fit_table_twice.txt:8: tt nfet_01v8 is given twice}

test equations-2.12 {a header with no rows fails} -body {
    ossamux::equations::read_table [file join $cases fit_table_no_rows.txt]
} -returnCodes error -match glob -result {*fit_table_no_rows.txt: no rows}

test equations-2.13 {a file of comments alone fails} -body {
    ossamux::equations::read_table [file join $cases fit_table_comments.txt]
} -returnCodes error -match glob -result {*fit_table_comments.txt: no header and no rows}

test equations-2.14 {a negative theta and a negative leakage are read} -body {
    set small [ossamux::equations::read_table [variant theta_per_v -0.02]]
    list [dict get $small tt nfet_01v8 theta_per_v] [dict get $small tt nfet_01v8 leak_low_pa_um]
} -result {-0.02 -0.10807}

# columns held above 0
set number 14
foreach column {l_um w_um beta_sq_ua_v2 n_slope cox_ff_um2 cov_ff_um cedge_ff_um cdummy_ff_um phi2_v} {
    foreach value {0 -1} {
        incr number
        test equations-2.$number "$column of $value fails" -body {
            ossamux::equations::read_table [variant $column $value]
        } -returnCodes error -match glob -result "*:6: $column must be above 0, not $value"
    }
}

# ----------------------------------------------------------------------------
# Conduction
# ----------------------------------------------------------------------------

set fixed [ossamux::equations::read_table [file join $cases fit_table_tt.txt]]
set nfet [ossamux::equations::params $fixed tt nfet_01v8]
set pfet [ossamux::equations::params $fixed tt pfet_01v8]

test equations-3.1 {threshold without body bias is vth0} -body {
    ossamux::equations::threshold $nfet 0.0
} -match near -result 0.686

test equations-3.2 {threshold under body bias} -body {
    ossamux::equations::threshold $nfet 0.9
} -match near -result [expr {0.686 + 1.115 * (sqrt(8.9) - sqrt(8.0))}]

test equations-3.3 {forward body bias stops at 0.9 of phi2} -body {
    list [ossamux::equations::threshold $pfet -10.0] [ossamux::equations::threshold $pfet -4.86]
} -match near -result [lrepeat 2 [expr {0.894 + 1.0725 * (sqrt(0.54) - sqrt(5.4))}]]

test equations-3.4 {unit conductance at threshold} -body {
    set veff [expr {2.0 * 1.49 * [thermal 27] * log(2.0)}]
    expr {[ossamux::equations::unit_conductance $nfet 0.686 0.0]
        / (284.88e-6 * $veff * 0.5 / (1.0 + 0.36536 * $veff))}
} -match near -result 1.0

test equations-3.5 {the strong branch joins the soft one} -body {
    set edge [expr {0.686 + 80.0 * 1.49 * [thermal 27]}]
    expr {[ossamux::equations::unit_conductance $nfet [expr {$edge + 1e-12}] 0.0]
        / [ossamux::equations::unit_conductance $nfet [expr {$edge - 1e-12}] 0.0]}
} -match near -result 1.0

test equations-3.6 {a decade every n vt ln 10 well below threshold} -body {
    set swing [expr {2.01 * [thermal 27] * log(10.0)}]
    set low [ossamux::equations::unit_conductance $pfet 0.0 0.0]
    set high [ossamux::equations::unit_conductance $pfet $swing 0.0]
    expr {abs($high / $low / 10.0 - 1.0) < 1e-3}
} -result 1

test equations-3.7 {nfet conductance from the gate at vdd and the body at vss} -body {
    list [ossamux::equations::conductance $nfet 0.6 160 0.25] \
        [ossamux::equations::conductance $nfet 0.6 160 0.25 input]
} -match near -result [list \
    [expr {[ossamux::equations::unit_conductance $nfet 1.2 0.6] * 160 / 0.25}] \
    [expr {[ossamux::equations::unit_conductance $nfet 1.2 0.0] * 160 / 0.25}]]

test equations-3.8 {pfet conductance from the gate at vss and the body at vdd} -body {
    list [ossamux::equations::conductance $pfet 1.5 250 0.25] \
        [ossamux::equations::conductance $pfet 1.5 250 0.25 input]
} -match near -result [list \
    [expr {[ossamux::equations::unit_conductance $pfet 1.5 0.3] * 250 / 0.25}] \
    [expr {[ossamux::equations::unit_conductance $pfet 1.5 0.0] * 250 / 0.25}]]

test equations-3.9 {a given supply moves the bias} -body {
    ossamux::equations::conductance $nfet 0.6 160 0.25 rail 1.6
} -match near -result [expr {[ossamux::equations::unit_conductance $nfet 1.0 0.6] * 160 / 0.25}]

test equations-3.10 {Ron of one device is its inverse conductance} -body {
    ossamux::equations::ron $table ss_cold nfet_01v8 0.9 160 0.25
} -match near -result [expr {1.0 / [ossamux::equations::conductance \
    [ossamux::equations::params $table ss_cold nfet_01v8] 0.9 160 0.25]}]

test equations-3.11 {Ron of the switch is both devices in parallel} -body {
    ossamux::equations::ron_switch $table ff_hot 0.7 160 250 0.25 input
} -match near -result [expr {1.0 / (
    1.0 / [ossamux::equations::ron $table ff_hot nfet_01v8 0.7 160 0.25 input]
    + 1.0 / [ossamux::equations::ron $table ff_hot pfet_01v8 0.7 250 0.25 input])}]

test equations-3.12 {the curve runs from vss to vdd in 10 mV steps} -body {
    set curve [ossamux::equations::curve $table tt 160 250 0.25]
    list [expr {[llength $curve] / 2}] [lindex $curve 0] [lindex $curve end-1] [lindex $curve 180] \
        [expr {[lindex $curve 181] / [ossamux::equations::ron_switch $table tt 0.9 160 250 0.25]}]
} -match near -result {181 0 1.8 0.9 1.0}

test equations-3.13 {the curve takes a given step and body} -body {
    set curve [ossamux::equations::curve $table ss_hot 160 250 0.25 input 0.1]
    list [expr {[llength $curve] / 2}] [lindex $curve 10] [lindex $curve 11]
} -match near -result [list 19 0.5 [ossamux::equations::ron_switch $table ss_hot 0.5 160 250 0.25 input]]

test equations-3.14 {nfet Ron rises with the input level at every corner} -body {
    set faults {}
    foreach corner [dict keys $table] {
        foreach body {rail input} {
            set last 0.0
            foreach vin [levels] {
                set ron [ossamux::equations::ron $table $corner nfet_01v8 $vin 160 0.25 $body]
                if {$ron <= $last} {
                    lappend faults "$corner $body $vin"
                }
                set last $ron
            }
        }
    }
    set faults
} -result {}

test equations-3.15 {pfet Ron falls with the input level at every corner} -body {
    set faults {}
    foreach corner [dict keys $table] {
        foreach body {rail input} {
            set last Inf
            foreach vin [levels] {
                set ron [ossamux::equations::ron $table $corner pfet_01v8 $vin 250 0.25 $body]
                if {$ron >= $last} {
                    lappend faults "$corner $body $vin"
                }
                set last $ron
            }
        }
    }
    set faults
} -result {}

test equations-3.16 {a body tied to the input lowers Ron at mid levels} -body {
    set faults {}
    foreach corner [dict keys $table] {
        foreach device {nfet_01v8 pfet_01v8} {
            foreach vin {0.6 0.9 1.2} {
                set tied [ossamux::equations::ron $table $corner $device $vin 200 0.25 input]
                set rail [ossamux::equations::ron $table $corner $device $vin 200 0.25 rail]
                if {$tied >= $rail} {
                    lappend faults "$corner $device $vin"
                }
            }
        }
    }
    set faults
} -result {}

test equations-3.17 {doubling the width halves Ron} -body {
    set ratios {}
    foreach corner [dict keys $table] {
        foreach device {nfet_01v8 pfet_01v8} {
            lappend ratios [expr {[ossamux::equations::ron $table $corner $device 0.9 160 0.25]
                / [ossamux::equations::ron $table $corner $device 0.9 320 0.25]}]
        }
        lappend ratios [expr {[ossamux::equations::ron_switch $table $corner 0.3 160 250 0.25]
            / [ossamux::equations::ron_switch $table $corner 0.3 320 500 0.25]}]
    }
    set ratios
} -match near -result [lrepeat 12 2.0]

test equations-3.18 {a length other than the fitted one fails} -body {
    ossamux::equations::ron $table tt nfet_01v8 0.9 160 0.3
} -returnCodes error -result {the table is fitted at L 0.25 um, not 0.3 um}

test equations-3.19 {the switch Ron fails on another length too} -body {
    ossamux::equations::ron_switch $table tt 0.9 160 250 0.15
} -returnCodes error -result {the table is fitted at L 0.25 um, not 0.15 um}

test equations-3.20 {a body other than rail or input fails} -body {
    ossamux::equations::ron $table tt pfet_01v8 0.9 250 0.25 well
} -returnCodes error -result {body must be rail or input, not 'well'}

test equations-3.21 {an unknown corner fails} -body {
    ossamux::equations::ron_switch $table typical 0.9 160 250 0.25
} -returnCodes error -match glob -result {unknown corner 'typical'*}

# ----------------------------------------------------------------------------
# Worst values
# ----------------------------------------------------------------------------

test equations-4.1 {greatest, larger value last} -body {
    ossamux::equations::greatest {a 1.5 b 3e2}
} -result {b 3e2}

test equations-4.2 {greatest, larger value first} -body {
    ossamux::equations::greatest {b 3e2 a 1.5}
} -result {b 3e2}

test equations-4.3 {least, smaller value first} -body {
    ossamux::equations::least {a -2 b 0.5}
} -result {a -2}

test equations-4.4 {least, smaller value last} -body {
    ossamux::equations::least {b 0.5 a -2}
} -result {a -2}

test equations-4.5 {greatest of a tie keeps the first key} -body {
    ossamux::equations::greatest {low 2.0 high 2 other 1}
} -result {low 2.0}

test equations-4.6 {least of a tie keeps the first key} -body {
    ossamux::equations::least {high 4e-12 low 4e-12}
} -result {high 4e-12}

test equations-4.7 {a single pair is its own worst} -body {
    list [ossamux::equations::greatest {only 7}] [ossamux::equations::least {only 7}]
} -result {{only 7} {only 7}}

test equations-4.8 {an empty key is kept like any other} -body {
    ossamux::equations::greatest [list "" 5 b 1 c 2]
} -result {{} 5}

test equations-4.9 {an odd list fails} -body {
    ossamux::equations::greatest {a 1 b}
} -returnCodes error -result {expected key and value pairs, got 'a 1 b'}

test equations-4.10 {an empty list fails} -body {
    ossamux::equations::least {}
} -returnCodes error -result {expected key and value pairs, got ''}

test equations-4.11 {a value that is not a number fails} -body {
    ossamux::equations::greatest {a 1 b 2x}
} -returnCodes error -result {value of 'b' is not a number: '2x'}

test equations-4.12 {a nan value fails} -body {
    ossamux::equations::least {a NaN b 1}
} -returnCodes error -result {value of 'a' is not a number: 'NaN'}

# ----------------------------------------------------------------------------
# Charge
# ----------------------------------------------------------------------------

test equations-5.1 {nfet overlap charge is both overlaps across the supply} -body {
    dict get [ossamux::equations::charge $table tt nfet_01v8 0.9 160 0.25] overlap
} -match near -result [expr {-2.0 * 0.25893e-15 * 160 * 1.8}]

test equations-5.2 {pfet overlap charge is both overlaps across the supply} -body {
    dict get [ossamux::equations::charge $table ss_hot pfet_01v8 0.9 250 0.25] overlap
} -match near -result [expr {2.0 * 0.079866e-15 * 250 * 1.8}]

test equations-5.3 {nfet channel charge from cox and the soft drive} -body {
    set params [ossamux::equations::params $table tt nfet_01v8]
    set vt [thermal 27]
    set n [dict get $params n_slope]
    set x [expr {(0.9 - [ossamux::equations::threshold $params 0.9]) / (2.0 * $n * $vt)}]
    set veff [expr {2.0 * $n * $vt * log(1.0 + exp($x))}]
    expr {[dict get [ossamux::equations::charge $table tt nfet_01v8 0.9 160 0.25] channel]
        / (-[dict get $params cox_ff_um2] * 1e-15 * 160 * 0.25 * $veff)}
} -match near -result 1.0

test equations-5.4 {pfet channel charge with the body on the input} -body {
    set params [ossamux::equations::params $table ss_cold pfet_01v8]
    set vt [thermal 27]
    set n [dict get $params n_slope]
    set x [expr {(1.2 - [ossamux::equations::threshold $params 0.0]) / (2.0 * $n * $vt)}]
    set veff [expr {2.0 * $n * $vt * log(1.0 + exp($x))}]
    expr {[dict get [ossamux::equations::charge $table ss_cold pfet_01v8 1.2 250 0.25 input] channel]
        / ([dict get $params cox_ff_um2] * 1e-15 * 250 * 0.25 * $veff)}
} -match near -result 1.0

test equations-5.5 {nfet charge is negative, pfet positive, total the sum} -body {
    set faults {}
    foreach corner [dict keys $table] {
        foreach vin {0.2 0.9 1.6} {
            foreach device {nfet_01v8 pfet_01v8} sign {-1 1} {
                set q [ossamux::equations::charge $table $corner $device $vin 200 0.25]
                dict with q {
                    if {$sign * $channel <= 0 || $sign * $overlap <= 0
                            || abs($total - $channel - $overlap) > 1e-12 * abs($total)} {
                        lappend faults "$corner $device $vin"
                    }
                }
            }
        }
    }
    set faults
} -result {}

test equations-5.6 {charge scales with the width} -body {
    set one [ossamux::equations::charge $table ff_hot pfet_01v8 0.9 125 0.25]
    set two [ossamux::equations::charge $table ff_hot pfet_01v8 0.9 250 0.25]
    lmap key {channel overlap total} {expr {[dict get $two $key] / [dict get $one $key]}}
} -match near -result {2.0 2.0 2.0}

test equations-5.7 {charge at another length fails} -body {
    ossamux::equations::charge $table tt nfet_01v8 0.9 160 0.5
} -returnCodes error -result {the table is fitted at L 0.25 um, not 0.5 um}

test equations-5.8 {without dummies out takes half of each device's charge} -body {
    set parts [ossamux::equations::injection $table tt 0.9 160 250 0 0 0.25]
    set qn [dict get [ossamux::equations::charge $table tt nfet_01v8 0.9 160 0.25] total]
    set qp [dict get [ossamux::equations::charge $table tt pfet_01v8 0.9 250 0.25] total]
    list [dict get $parts nfet_dummy] [dict get $parts pfet_dummy] \
        [expr {[dict get $parts net] / ($qn / 2.0 + $qp / 2.0)}]
} -match near -result {0.0 0.0 1.0}

test equations-5.9 {a dummy draws its device's whole charge with the opposite sign} -body {
    set parts [ossamux::equations::injection $table ss_hot 0.6 160 250 80 125 0.25]
    set qn [dict get [ossamux::equations::charge $table ss_hot nfet_01v8 0.6 80 0.25] total]
    set qp [dict get [ossamux::equations::charge $table ss_hot pfet_01v8 0.6 125 0.25] total]
    list [expr {[dict get $parts nfet_dummy] > 0}] [expr {[dict get $parts pfet_dummy] < 0}] \
        [expr {[dict get $parts nfet_dummy] / -$qn}] [expr {[dict get $parts pfet_dummy] / -$qp}]
} -match near -result {1 1 1.0 1.0}

test equations-5.10 {dummies keep their bodies on the rails} -body {
    set parts [ossamux::equations::injection $table tt 0.9 160 250 80 125 0.25 input]
    set qn [dict get [ossamux::equations::charge $table tt nfet_01v8 0.9 80 0.25 rail] total]
    expr {[dict get $parts nfet_dummy] / -$qn}
} -match near -result 1.0

test equations-5.11 {the net charge is the sum of its parts} -body {
    set parts [ossamux::equations::injection $table ff_hot 1.2 160 250 70 135 0.25]
    set sum 0.0
    foreach key {nfet pfet nfet_dummy pfet_dummy} {
        set sum [expr {$sum + [dict get $parts $key]}]
    }
    expr {[dict get $parts net] / $sum}
} -match near -result 1.0

test equations-5.12 {dummies of half the width cancel the charge} -body {
    set parts [ossamux::equations::injection $table ss_cold 0.9 160 250 80 125 0.25]
    list [expr {abs([dict get $parts nfet] + [dict get $parts nfet_dummy])
            < 1e-9 * abs([dict get $parts nfet])}] \
        [expr {abs([dict get $parts net]) < 1e-9 * abs([dict get $parts pfet])}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

test equations-6.1 {mismatch at mid-rail against the hand value} -body {
    set value [ossamux::equations::mismatch $table tt 0.9 160 250 0.25]
    set hand [mismatch_hand $table tt 0.9 160 250 0.25 rail]
    expr {abs($value / $hand - 1.0) < 1e-6}
} -result 1

test equations-6.2 {mismatch with the body on the input against the hand value} -body {
    set value [ossamux::equations::mismatch $table ss_hot 0.5 180 190 0.25 input]
    set hand [mismatch_hand $table ss_hot 0.5 180 190 0.25 input]
    expr {abs($value / $hand - 1.0) < 1e-6}
} -result 1

test equations-6.3 {an nfet width off the finger fails} -body {
    ossamux::equations::mismatch $table tt 0.9 162 250 0.25
} -returnCodes error -result {nfet_01v8 width 162 um is no whole number of 5 um fingers}

test equations-6.4 {an nfet width off the finger fails when written as a decimal} -body {
    ossamux::equations::mismatch $table tt 0.9 162.0 250 0.25
} -returnCodes error -result {nfet_01v8 width 162.0 um is no whole number of 5 um fingers}

test equations-6.5 {a pfet width off the finger fails} -body {
    ossamux::equations::mismatch $table tt 0.9 160 252.5 0.25
} -returnCodes error -result {pfet_01v8 width 252.5 um is no whole number of 5 um fingers}

test equations-6.6 {four times the widths halve the mismatch} -body {
    expr {[ossamux::equations::mismatch $table tt 0.9 640 1000 0.25]
        / [ossamux::equations::mismatch $table tt 0.9 160 250 0.25]}
} -match near -result 0.5

test equations-6.7 {mismatch at another length fails} -body {
    ossamux::equations::mismatch $table tt 0.9 160 250 0.3
} -returnCodes error -result {the table is fitted at L 0.25 um, not 0.3 um}

# ----------------------------------------------------------------------------
# Load, leakage and bandwidth
# ----------------------------------------------------------------------------

test equations-7.1 {load of main fingers: one gate edge on out} -body {
    ossamux::equations::load $table tt [geometry n main 32 5 0.7 5.28 1] 0.25
} -match near -result [expr {32 * (0.38642e-15 * 5 + 0.94665e-15 * 0.7 + 0.036678e-15 * (5.28 - 5))}]

test equations-7.2 {load of dummy fingers: both gate edges at the dummy value} -body {
    ossamux::equations::load $table ss_hot [geometry p dummy 25 5 1.4 10.56 2] 0.25
} -match near -result [expr {25 * (2 * 0.70742e-15 * 5 + 0.60024e-15 * 1.4
    + 0.083592e-15 * (10.56 - 2 * 5))}]

test equations-7.3 {load of edge fingers: both gate edges and an end strip} -body {
    ossamux::equations::load $table ff_hot [geometry n edge 2 5 2.125 15.85 2] 0.25
} -match near -result [expr {2 * (2 * 0.37267e-15 * 5 + 0.80809e-15 * 2.125
    + 0.030718e-15 * (15.85 - 2 * 5))}]

test equations-7.4 {the load of two groups is the sum of each} -body {
    set both [geometry n main 32 5 0.7 5.28 1]
    dict set both p dummy [dict get [geometry p dummy 25 5 1.4 10.56 2] p dummy]
    expr {[ossamux::equations::load $table tt $both 0.25]
        / ([ossamux::equations::load $table tt [geometry n main 32 5 0.7 5.28 1] 0.25]
        + [ossamux::equations::load $table tt [geometry p dummy 25 5 1.4 10.56 2] 0.25])}
} -match near -result 1.0

test equations-7.5 {an empty geometry loads nothing} -body {
    ossamux::equations::load $table tt [geometry n main 0 5 0.7 5.28 1] 0.25
} -result 0.0

test equations-7.6 {a missing group fails} -body {
    set shape [geometry n main 32 5 0.7 5.28 1]
    dict unset shape p edge
    ossamux::equations::load $table tt $shape 0.25
} -returnCodes error -result {geometry has no p edge row}

test equations-7.7 {a missing key fails} -body {
    set shape [geometry n main 32 5 0.7 5.28 1]
    dict unset shape n dummy sides
    ossamux::equations::load $table tt $shape 0.25
} -returnCodes error -result {geometry n dummy has no sides}

test equations-7.8 {load at another length fails} -body {
    ossamux::equations::load $table tt [geometry n main 32 5 0.7 5.28 1] 0.15
} -returnCodes error -result {the table is fitted at L 0.25 um, not 0.15 um}

test equations-7.9 {leakage greatest with the input low} -body {
    set small [ossamux::equations::read_table [file join $cases fit_table_leak_low.txt]]
    ossamux::equations::leakage $small tt 10 10
} -match near -result {low 3e-11}

test equations-7.10 {leakage greatest with the input high} -body {
    set small [ossamux::equations::read_table [file join $cases fit_table_leak_high.txt]]
    ossamux::equations::leakage $small tt 10 10
} -match near -result {high 4e-11}

test equations-7.11 {leakage of the committed tt rows} -body {
    ossamux::equations::leakage $table tt 160 250
} -match near -result [list low [expr {abs(-0.10807 * 160 - 0.36379 * 250) * 1e-12}]]

test equations-7.12 {no width leaks nothing, and the tie names low} -body {
    ossamux::equations::leakage $table ff_hot 0 0
} -result {low 0.0}

test equations-7.13 {bandwidth of 450 Ohm into 6.5 pF} -body {
    ossamux::equations::bandwidth 450 6.5e-12
} -match near -result [expr {1.0 / (2.0 * 3.14159265358979323846 * 450 * 6.5e-12)}]

test equations-7.14 {bandwidth of no resistance fails} -body {
    ossamux::equations::bandwidth 0 1e-12
} -returnCodes error -result {bandwidth needs a resistance and a capacitance above 0}

test equations-7.15 {bandwidth of a negative capacitance fails} -body {
    ossamux::equations::bandwidth 450 -1e-12
} -returnCodes error -result {bandwidth needs a resistance and a capacitance above 0}

# ----------------------------------------------------------------------------
# Models without mismatch
# ----------------------------------------------------------------------------

set flat [file join $root build test equations flat]
file mkdir $flat
set handle [open [file join $flat models_global.spice] w]
puts $handle "* Matching constants of a flat kit\n.param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03"
close $handle
set handle [open [file join $flat models_fet.spice] w]
puts $handle [join {
    ".subckt sky130_fd_pr__nfet_01v8 d g s b mult=1"
    ".param l = 1 w = 1"
    "Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w}"
    "+ delvto = {0.002/l}"
    ".ends sky130_fd_pr__nfet_01v8"
} \n]
close $handle

test equations-8.1 {a threshold with no mismatch draw fails} -body {
    ossamux::equations::finger_sigma nfet_01v8 5 0.25 36 $flat
} -returnCodes error -result {the models give nfet_01v8 no threshold mismatch}

test equations-8.2 {the mismatch of such models fails rather than reading 0} -body {
    ossamux::equations::mismatch $table tt 0.9 180 190 0.25 rail $flat
} -returnCodes error -result {the models give nfet_01v8 no threshold mismatch}

test equations-8.3 {fingers average their own draws} -body {
    set one [ossamux::equations::finger_sigma nfet_01v8 5 0.25 1]
    set many [ossamux::equations::finger_sigma nfet_01v8 5 0.25 36]
    expr {abs($one / $many - 6.0) < 1e-9}
} -result 1

cleanupTests
