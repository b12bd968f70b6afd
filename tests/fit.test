# ----------------------------------------------------------------------------
# fit.test    Conduction fits, sweep files and the table writer
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::fit

set cases [file join $root tests cases]
set scratch [file join $root build test fit]
file delete -force $scratch
file mkdir $scratch

set committed [file join $root lib ossamux fit_table.txt]

# Known parameters of two devices
set nfet [dict create temp_c 27 vth0_v 0.6835 n_slope 1.487 beta_sq_ua_v2 284.88 \
    theta_per_v 0.365 gamma_sqrtv 1.05 phi2_v 3.1]
set pfet [dict create temp_c 85 vth0_v 0.7812 n_slope 1.743 beta_sq_ua_v2 44.02 \
    theta_per_v -0.029 gamma_sqrtv 0.78 phi2_v 2.23]

# Gate drives 20 mV apart
proc drives {} {
    set result {}
    for {set k 0} {$k <= 90} {incr k} {
        lappend result [expr {$k * 0.02}]
    }
    return $result
}

# Curve with the body tied
proc tied_curve {params} {
    lmap vgs [drives] {ossamux::equations::unit_conductance $params $vgs 0.0}
}

# Curve, body at the rail
proc rail_curve {params device} {
    set vgs {}
    set vsb {}
    set g {}
    foreach vin [drives] {
        if {$device eq "nfet"} {
            set drive [expr {1.8 - $vin}]
            set bias $vin
        } else {
            set drive $vin
            set bias [expr {1.8 - $vin}]
        }
        lappend vgs $drive
        lappend vsb $bias
        lappend g [ossamux::equations::unit_conductance $params $drive $bias]
    }
    return [list $vgs $vsb $g]
}

# Tolerance check
proc within {value target tolerance} {
    if {abs($value - $target) <= $tolerance} {
        return ok
    }
    return "$value against $target"
}

# Refit misses over 1 %
proc misfits {params vgs vsb g} {
    set top [tcl::mathfunc::max {*}$g]
    set result {}
    foreach a $vgs b $vsb value $g {
        if {$value <= 1e-3 * $top} {
            continue
        }
        set model [ossamux::equations::unit_conductance $params $a $b]
        if {abs($model / $value - 1.0) > 0.01} {
            lappend result [format "%.2f %.3g" $a [expr {$model / $value - 1.0}]]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Body tied
# ----------------------------------------------------------------------------

test fit-1.1 {nfet threshold, slope and beta come back from a tied curve} -body {
    set found [ossamux::fit::tied [drives] [tied_curve $nfet] 27]
    list [within [dict get $found vth0_v] 0.6835 0.002] \
        [within [dict get $found n_slope] 1.487 0.02] \
        [within [expr {[dict get $found beta_sq_ua_v2] / 284.88}] 1.0 0.02]
} -result {ok ok ok}

test fit-1.2 {pfet threshold, slope and beta come back with a negative theta} -body {
    set found [ossamux::fit::tied [drives] [tied_curve $pfet] 85]
    list [within [dict get $found vth0_v] 0.7812 0.002] \
        [within [dict get $found n_slope] 1.743 0.02] \
        [within [expr {[dict get $found beta_sq_ua_v2] / 44.02}] 1.0 0.02]
} -result {ok ok ok}

test fit-1.3 {the tied fit counts its conducting points} -body {
    set g [tied_curve $nfet]
    set top [tcl::mathfunc::max {*}$g]
    set count 0
    foreach value $g {
        if {$value > $ossamux::fit::floor * $top} {
            incr count
        }
    }
    expr {[dict get [ossamux::fit::tied [drives] $g 27] count] == $count}
} -result 1

# ----------------------------------------------------------------------------
# Body at the rail
# ----------------------------------------------------------------------------

test fit-2.1 {an nfet curve with the body at vss is refitted within 1 %} -body {
    lassign [rail_curve $nfet nfet] vgs vsb g
    set params [dict remove $nfet gamma_sqrtv phi2_v]
    set found [ossamux::fit::body $params $vgs $vsb $g]
    misfits [dict merge $params $found] $vgs $vsb $g
} -result {}

test fit-2.2 {a pfet curve with the body at vdd is refitted within 1 %} -body {
    lassign [rail_curve $pfet pfet] vgs vsb g
    set params [dict remove $pfet gamma_sqrtv phi2_v]
    set found [ossamux::fit::body $params $vgs $vsb $g]
    misfits [dict merge $params $found] $vgs $vsb $g
} -result {}

test fit-2.3 {a curve without body effect gives no body factor} -body {
    lassign [rail_curve [dict merge $nfet {gamma_sqrtv 0.0}] nfet] vgs vsb g
    set found [ossamux::fit::body [dict remove $nfet gamma_sqrtv phi2_v] $vgs $vsb $g]
    dict get $found gamma_sqrtv
} -result 0.0

test fit-2.4 {a fit that ends on the bound of its search is marked} -body {
    lassign [rail_curve [dict merge $nfet {gamma_sqrtv 2.0 phi2_v 14.0}] nfet] vgs vsb g
    set found [ossamux::fit::body [dict remove $nfet gamma_sqrtv phi2_v] $vgs $vsb $g]
    list [dict get $found phi2_v] [dict get $found bound]
} -result {8.0 1}

test fit-2.5 {a fit inside the bounds is not marked} -body {
    lassign [rail_curve $nfet nfet] vgs vsb g
    dict get [ossamux::fit::body [dict remove $nfet gamma_sqrtv phi2_v] $vgs $vsb $g] bound
} -result 0

# At -40 C with a slope of 1, the point at vgs 0 and vsb 1.8 V leaves the
# model without conduction above a body factor of about 1, so the first two
# probes of the search (1.15 and 1.85) both cost Inf.
test fit-2.6 {a search whose first two probes both find no conduction turns toward 0} -body {
    set cold [dict create temp_c -40 vth0_v 0.7 n_slope 1.0 beta_sq_ua_v2 100.0 \
        theta_per_v 0.1 phi2_v 0.8]
    set points {}
    foreach vin {0.0 0.3 0.6 1.8} {
        set vgs [expr {1.8 - $vin}]
        lappend points $vgs $vin [ossamux::equations::unit_conductance \
            [dict merge $cold {gamma_sqrtv 0.5}] $vgs $vin]
    }
    set costs [lmap gamma {1.146 1.854} {
        ossamux::fit::Cost [dict merge $cold [list gamma_sqrtv $gamma]] $points
    }]
    list $costs [format %.4f [lindex [ossamux::fit::Gamma $cold $points] 0]]
} -result {{Inf Inf} 0.5000}

# ----------------------------------------------------------------------------
# Conducting points
# ----------------------------------------------------------------------------

test fit-3.1 {a curve of zeros fails} -body {
    ossamux::fit::tied [drives] [lrepeat 91 0.0] 27
} -returnCodes error -result {the conductance never rises above 0}

test fit-3.2 {a curve below zero throughout fails} -body {
    ossamux::fit::tied [drives] [lrepeat 91 -1e-9] 27
} -returnCodes error -result {the conductance never rises above 0}

test fit-3.3 {a tied curve with five conducting points fails} -body {
    ossamux::fit::tied [drives] [concat [lrepeat 86 0.0] {1e-4 2e-4 3e-4 4e-4 5e-4}] 27
} -returnCodes error -result {only 5 points conduct, too few to fit}

test fit-3.4 {a rail curve with nine conducting points fails} -body {
    set g [concat {1e-3 9e-4 8e-4 7e-4 6e-4 5e-4 4e-4 3e-4 2e-4} [lrepeat 82 1e-12]]
    ossamux::fit::body $nfet [drives] [drives] $g
} -returnCodes error -result {only 9 points conduct, too few to fit}

test fit-3.5 {a rail curve of zeros fails} -body {
    ossamux::fit::body $nfet [drives] [drives] [lrepeat 91 0.0]
} -returnCodes error -result {the conductance never rises above 0}

test fit-3.6 {ten conducting points are enough} -body {
    set g [concat [lrepeat 81 0.0] [lrepeat 10 2e-3]]
    llength [ossamux::fit::Points [drives] [lrepeat 91 0.0] $g]
} -result 30

test fit-3.7 {a point at a ten-thousandth of the top is leakage} -body {
    set g [concat [lrepeat 71 0.0] [lrepeat 10 1e-7] [lrepeat 10 1e-3]]
    llength [ossamux::fit::Points [drives] [lrepeat 91 0.0] $g]
} -result 30

# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

test fit-4.1 {a sweep gives the input level and four conductances} -body {
    set data [ossamux::fit::sweep [file join $cases sweep_good.txt]]
    list [lsort [dict keys $data]] [llength [dict get $data vin]] \
        [expr {[dict get $data vin] eq [dict get $data scale]}] \
        [lindex [dict get $data vin] 1] [lindex [dict get $data gnr] 0] \
        [lindex [dict get $data gpt] end]
} -result {{gnr gnt gpr gpt scale vin} 25 1 7.50000000e-02 4.51106852e-03 9.78654023e-04}

test fit-4.2 {twenty points are enough} -body {
    llength [dict get [ossamux::fit::sweep [file join $cases sweep_twenty.txt]] vin]
} -result 20

test fit-4.3 {nineteen points are too few} -body {
    ossamux::fit::sweep [file join $cases sweep_short.txt]
} -returnCodes error -match glob -result {*sweep_short.txt holds 19 points, too few to fit}

test fit-4.4 {a missing file fails} -body {
    ossamux::fit::sweep [file join $cases no_such_sweep.txt]
} -returnCodes error -match glob -result {wrdata file */no_such_sweep.txt was not written}

test fit-4.5 {an empty file fails} -body {
    ossamux::fit::sweep [file join $cases wrdata_empty.txt]
} -returnCodes error -match glob -result {wrdata file */wrdata_empty.txt is empty}

test fit-4.6 {a file of two vectors fails} -body {
    ossamux::fit::sweep [file join $cases wrdata_good.txt]
} -returnCodes error -match glob -result {*wrdata_good.txt:1: expected 8 columns, got 4}

test fit-4.7 {a letter in a field fails} -body {
    ossamux::fit::sweep [file join $cases sweep_garbled.txt]
} -returnCodes error -match glob -result {*sweep_garbled.txt:4: '4.29O92474e-03' is not a finite number}

test fit-4.8 {a nan field fails} -body {
    ossamux::fit::sweep [file join $cases sweep_nan.txt]
} -returnCodes error -match glob -result {*sweep_nan.txt:7: 'nan' is not a finite number}

test fit-4.9 {scale columns that differ fail} -body {
    ossamux::fit::sweep [file join $cases sweep_scale.txt]
} -returnCodes error -match glob -result {*sweep_scale.txt:10: the scale columns differ}

# ----------------------------------------------------------------------------
# Table writer
# ----------------------------------------------------------------------------

# Rows of a table, corner by corner
proc rows {table} {
    set result {}
    dict for {corner devices} $table {
        dict for {device row} $devices {
            lappend result $row
        }
    }
    return $result
}

proc text {path} {
    set handle [open $path r]
    set result [read $handle]
    close $handle
    return $result
}

test fit-5.1 {the committed table is the writer's own output} -body {
    set rows [rows [ossamux::equations::read_table $committed]]
    set path [ossamux::fit::write [file join $scratch same fit_table.txt] $rows \
        {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}]
    expr {[text $path] eq [text $committed]}
} -result 1

test fit-5.2 {a written table reads back to five figures} -body {
    set rows {}
    set step 0
    foreach row [rows [ossamux::equations::read_table $committed]] {
        dict for {name value} $row {
            if {$name ni {corner device}} {
                dict set row $name [expr {$value * (1.0 + 1.2345678e-5 * [incr step])}]
            }
        }
        lappend rows $row
    }
    set path [ossamux::fit::write [file join $scratch round fit_table.txt] $rows library.spice]
    set back [ossamux::equations::read_table $path]
    set faults {}
    foreach row $rows {
        set read [dict get $back [dict get $row corner] [dict get $row device]]
        dict for {name value} $row {
            if {$name in {corner device}} {
                set same [expr {[dict get $read $name] eq $value}]
            } else {
                set same [expr {[dict get $read $name] == [format %.5g $value]
                    && abs([dict get $read $name] - $value) <= 5e-5 * abs($value)}]
            }
            if {!$same} {
                lappend faults "[dict get $row corner] [dict get $row device] $name"
            }
        }
    }
    list [llength $rows] [dict size [lindex $rows 0]] $faults
} -result {8 19 {}}

test fit-5.3 {the banner names the file and the library} -body {
    set path [ossamux::fit::write [file join $scratch named other_table.txt] \
        [rows [ossamux::equations::read_table $committed]] /kit/models.spice]
    lrange [split [text $path] \n] 1 4
} -result {{# other_table.txt    Fitted parameters of the hand equations} {# ----------------------------------------------------------------------------} # {# Generated by bin/ossamux fit from single-device runs on /kit/models.spice.}}

test fit-5.4 {a row missing a column fails} -body {
    set row [lindex [rows [ossamux::equations::read_table $committed]] 0]
    dict unset row cjsw_ff_um
    ossamux::fit::write [file join $scratch short fit_table.txt] [list $row] library.spice
} -returnCodes error -match glob -result {*cjsw_ff_um*}

cleanupTests
