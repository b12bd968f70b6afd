# ----------------------------------------------------------------------------
# equations.tcl    Hand equations of the switch
# ----------------------------------------------------------------------------

package require ossamux::models
package require ossamux::pelgrom

namespace eval ::ossamux::equations {
    namespace export read_table params threshold conductance ron ron_switch curve \
        greatest least charge injection mismatch finger_sigma load leakage \
        device_leakage tied_leakage bandwidth junction_step well_step

    variable devices {nfet_01v8 pfet_01v8}

    # column            unit
    variable columns {
        corner          name
        device          name
        temp_c          C
        l_um            um
        w_um            um
        vth0_v          V
        gamma_sqrtv     V^0.5
        phi2_v          V
        beta_sq_ua_v2   uA/V^2
        theta_per_v     1/V
        n_slope         1
        cox_ff_um2      fF/um^2
        cov_ff_um       fF/um
        cedge_ff_um     fF/um
        cdummy_ff_um    fF/um
        cj_ff_um2       fF/um^2
        cjsw_ff_um      fF/um
        leak_low_pa_um  pA/um
        leak_high_pa_um pA/um
    }

    # Boltzmann constant over the electron charge, V/K
    variable k_over_q 8.617333e-5
}

# ----------------------------------------------------------------------------
# Fitted table
# ----------------------------------------------------------------------------

# Rows of the fitted table by corner and device. The first line that is not
# a comment must name the columns in order.
proc ::ossamux::equations::read_table {path} {
    variable columns
    variable devices
    if {![file isfile $path] || ![file readable $path]} {
        return -code error "fitted table $path cannot be read"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set names [dict keys $columns]
    set table [dict create]
    set header 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {!$header} {
            if {[regexp -all -inline {\S+} $line] ne $names} {
                return -code error "$path:$number: header must name the columns [join $names {, }]"
            }
            set header 1
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            return -code error "$path:$number: expected [llength $names] fields, got [llength $fields]"
        }
        lassign $fields corner device
        ossamux::models::corner $corner
        if {$device ni $devices} {
            return -code error "$path:$number: unknown device '$device'"
        }
        if {[dict exists $table $corner $device]} {
            return -code error "$path:$number: $corner $device is given twice"
        }
        set row [dict create]
        foreach name [lrange $names 2 end] value [lrange $fields 2 end] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                return -code error "$path:$number: $name is not a number: '$value'"
            }
            dict set row $name $value
        }
        foreach name {l_um w_um beta_sq_ua_v2 n_slope cox_ff_um2 cov_ff_um cedge_ff_um cdummy_ff_um phi2_v} {
            if {[dict get $row $name] <= 0} {
                return -code error "$path:$number: $name must be above 0, not [dict get $row $name]"
            }
        }
        dict set row corner $corner
        dict set row device $device
        dict set table $corner $device $row
    }
    if {!$header} {
        return -code error "$path: no header and no rows"
    }
    if {[dict size $table] == 0} {
        return -code error "$path: no rows"
    }
    return $table
}

proc ::ossamux::equations::params {table corner device} {
    if {![dict exists $table $corner]} {
        return -code error "the fitted table has no corner '$corner'"
    }
    if {![dict exists $table $corner $device]} {
        return -code error "the fitted table has no $device at corner '$corner'"
    }
    return [dict get $table $corner $device]
}

# ----------------------------------------------------------------------------
# Conduction
# ----------------------------------------------------------------------------

proc ::ossamux::equations::thermal {params} {
    variable k_over_q
    return [expr {$k_over_q * ([dict get $params temp_c] + 273.15)}]
}

proc ::ossamux::equations::threshold {params vsb} {
    set phi [dict get $params phi2_v]
    if {$vsb < -0.9 * $phi} {
        set vsb [expr {-0.9 * $phi}]
    }
    return [expr {[dict get $params vth0_v]
        + [dict get $params gamma_sqrtv] * (sqrt($phi + $vsb) - sqrt($phi))}]
}

# Conductance per square at a near-zero drop. The square law is joined to
# the weak-inversion exponential, because the Ron peak of the gate lies
# where both devices are barely on.
proc ::ossamux::equations::unit_conductance {params vgs vsb} {
    set vt [thermal $params]
    set n [dict get $params n_slope]
    set x [expr {($vgs - [threshold $params $vsb]) / (2.0 * $n * $vt)}]
    if {$x > 40} {
        set soft $x
    } else {
        set soft [expr {log(1.0 + exp($x))}]
    }
    set share [expr {1.0 / (1.0 + exp(-$x))}]
    set veff [expr {2.0 * $n * $vt * $soft}]
    set beta [expr {[dict get $params beta_sq_ua_v2] * 1e-6}]
    return [expr {$beta * $veff * $share / (1.0 + [dict get $params theta_per_v] * $veff)}]
}

proc ::ossamux::equations::Length {params l} {
    if {abs($l - [dict get $params l_um]) > 1e-6} {
        return -code error "the table is fitted at L [dict get $params l_um] um, not $l um"
    }
}

# Bias of one device of the selected switch with the input at vin: the
# nfet's gate at vdd, the pfet's at vss, each body at its rail or tied to
# the input.
proc ::ossamux::equations::Bias {params vin vdd body} {
    if {$body ni {rail input}} {
        return -code error "body must be rail or input, not '$body'"
    }
    if {[string match nfet* [dict get $params device]]} {
        set vgs [expr {$vdd - $vin}]
        set vsb [expr {$body eq "rail" ? $vin : 0.0}]
    } else {
        set vgs $vin
        set vsb [expr {$body eq "rail" ? $vdd - $vin : 0.0}]
    }
    return [list $vgs $vsb]
}

proc ::ossamux::equations::conductance {params vin w l {body rail} {vdd 1.8}} {
    Length $params $l
    lassign [Bias $params $vin $vdd $body] vgs vsb
    return [expr {[unit_conductance $params $vgs $vsb] * $w / $l}]
}

proc ::ossamux::equations::ron {table corner device vin w l {body rail}} {
    set params [params $table $corner $device]
    set vdd [dict get [ossamux::models::corner $corner] vdd]
    return [expr {1.0 / [conductance $params $vin $w $l $body $vdd]}]
}

proc ::ossamux::equations::ron_switch {table corner vin wn wp l {body rail}} {
    set vdd [dict get [ossamux::models::corner $corner] vdd]
    set gn [conductance [params $table $corner nfet_01v8] $vin $wn $l $body $vdd]
    set gp [conductance [params $table $corner pfet_01v8] $vin $wp $l $body $vdd]
    return [expr {1.0 / ($gn + $gp)}]
}

# Ron of the switch over input levels, as level and value pairs
proc ::ossamux::equations::curve {table corner wn wp l {body rail} {step 0.01}} {
    set vdd [dict get [ossamux::models::corner $corner] vdd]
    set pairs {}
    set count [expr {int(round($vdd / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set vin [expr {$k * $step}]
        lappend pairs $vin [ron_switch $table $corner $vin $wn $wp $l $body]
    }
    return $pairs
}

# ----------------------------------------------------------------------------
# Worst values
# ----------------------------------------------------------------------------

# Greatest and least of key and value pairs; ties keep the first key
proc ::ossamux::equations::greatest {pairs} {
    return [Pick $pairs >]
}

proc ::ossamux::equations::least {pairs} {
    return [Pick $pairs <]
}

proc ::ossamux::equations::Pick {pairs sense} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        return -code error "expected key and value pairs, got '$pairs'"
    }
    set found 0
    foreach {key value} $pairs {
        if {![string is double -strict $value] || [regexp -nocase {nan} $value]} {
            return -code error "value of '$key' is not a number: '$value'"
        }
        if {!$found || [expr "\$value $sense \$top"]} {
            set found 1
            set best $key
            set top $value
        }
    }
    return [list $best $top]
}

# ----------------------------------------------------------------------------
# Charge
# ----------------------------------------------------------------------------

# Charge that one device gives its source and drain together when its gate
# swings by the supply and turns it off, in C. It is the channel charge and
# the overlap charge of both sides. Electrons make the nfet's negative; a
# device turning on draws the same charge with the opposite sign.
proc ::ossamux::equations::charge {table corner device vin w l {body rail}} {
    set params [params $table $corner $device]
    Length $params $l
    set vdd [dict get [ossamux::models::corner $corner] vdd]
    lassign [Bias $params $vin $vdd $body] vgs vsb
    set vt [thermal $params]
    set n [dict get $params n_slope]
    set x [expr {($vgs - [threshold $params $vsb]) / (2.0 * $n * $vt)}]
    set veff [expr {$x > 40 ? 2.0 * $n * $vt * $x : 2.0 * $n * $vt * log(1.0 + exp($x))}]
    set channel [expr {[dict get $params cox_ff_um2] * 1e-15 * $w * $l * $veff}]
    set overlap [expr {2.0 * [dict get $params cov_ff_um] * 1e-15 * $w * $vdd}]
    set sign [expr {[string match nfet* $device] ? -1.0 : 1.0}]
    return [dict create channel [expr {$sign * $channel}] overlap [expr {$sign * $overlap}] \
        total [expr {$sign * ($channel + $overlap)}]]
}

# Net charge onto out when the selected switch turns off: each main device
# gives out half its channel charge and the overlap charge of its out side,
# and each dummy turning on draws its whole channel and both overlaps.
proc ::ossamux::equations::injection {table corner vin wn wp wdn wdp l {body rail}} {
    set parts [dict create]
    foreach {name device w} [list nfet nfet_01v8 $wn pfet pfet_01v8 $wp] {
        set q [charge $table $corner $device $vin $w $l $body]
        dict set parts $name [expr {[dict get $q channel] / 2.0 + [dict get $q overlap] / 2.0}]
    }
    # dummies sit on out with their bodies on the rails
    foreach {name device w} [list nfet_dummy nfet_01v8 $wdn pfet_dummy pfet_01v8 $wdp] {
        if {$w <= 0} {
            dict set parts $name 0.0
            continue
        }
        set q [charge $table $corner $device $vin $w $l rail]
        dict set parts $name [expr {-[dict get $q total]}]
    }
    set net 0.0
    dict for {name q} $parts {
        set net [expr {$net + $q}]
    }
    dict set parts net $net
    return $parts
}

# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

# Sigma of the Ron difference of two channels in percent of Ron. Each
# device's threshold sigma is Pelgrom's from the kit's coefficients, for
# fingers of the fitted width; the conductance slope comes from the fit.
proc ::ossamux::equations::mismatch {table corner vin wn wp l {body rail} {folder ""}} {
    set vdd [dict get [ossamux::models::corner $corner] vdd]
    set total 0.0
    set squares 0.0
    foreach {device w} [list nfet_01v8 $wn pfet_01v8 $wp] {
        set params [params $table $corner $device]
        Length $params $l
        set finger [dict get $params w_um]
        set fingers [expr {double($w) / $finger}]
        if {abs($fingers - round($fingers)) > 1e-6} {
            return -code error "$device width $w um is no whole number of $finger um fingers"
        }
        set sigma [finger_sigma $device $finger $l [expr {int(round($fingers))}] $folder]
        lassign [Bias $params $vin $vdd $body] vgs vsb
        set step 1e-3
        set up [unit_conductance $params [expr {$vgs + $step}] $vsb]
        set down [unit_conductance $params [expr {$vgs - $step}] $vsb]
        set slope [expr {($up - $down) / (2.0 * $step) * $w / $l}]
        set total [expr {$total + [unit_conductance $params $vgs $vsb] * $w / $l}]
        set squares [expr {$squares + pow($slope * $sigma, 2)}]
    }
    return [expr {100.0 * sqrt(2.0 * $squares) / $total}]
}

# Threshold sigma of a device of several fingers, each drawing its own
# offset. A model without a draw reads zero, which would pass any budget.
proc ::ossamux::equations::finger_sigma {device finger l count {folder ""}} {
    set sigma [ossamux::pelgrom::sigma_vth sky130_fd_pr__$device $finger $l $count $folder]
    if {!($sigma > 0)} {
        return -code error "the models give $device no threshold mismatch"
    }
    return $sigma
}

# ----------------------------------------------------------------------------
# Load, leakage and bandwidth
# ----------------------------------------------------------------------------

# Capacitance that one off channel puts on out with out at mid-rail, in F.
# geometry holds, for each device type and finger group, the finger count
# and width and the out-side area and perimeter per finger. The main and
# edge fingers are off and the dummies are on.
proc ::ossamux::equations::load {table corner geometry l} {
    set total 0.0
    foreach type {n p} device {nfet_01v8 pfet_01v8} {
        set params [params $table $corner $device]
        Length $params $l
        set cj [expr {[dict get $params cj_ff_um2] * 1e-15}]
        set cjsw [expr {[dict get $params cjsw_ff_um] * 1e-15}]
        foreach group {main dummy edge} {
            if {![dict exists $geometry $type $group]} {
                return -code error "geometry has no $type $group row"
            }
            set row [dict get $geometry $type $group]
            foreach key {count width area perimeter sides} {
                if {![dict exists $row $key]} {
                    return -code error "geometry $type $group has no $key"
                }
            }
            set count [dict get $row count]
            set w [dict get $row width]
            if {$count == 0} {
                continue
            }
            # gate edge of each side on out: overlap, gate-edge junction
            # and, for an on dummy, its share of the channel
            set column [expr {$group eq "dummy" ? "cdummy_ff_um" : "cedge_ff_um"}]
            set edge [expr {[dict get $params $column] * 1e-15}]
            set total [expr {$total + $count * [dict get $row sides] * $edge * $w}]
            # junctions away from the gate; the perimeter holds the gate edge
            set side [expr {[dict get $row perimeter] - [dict get $row sides] * $w}]
            set total [expr {$total + $count * ($cj * [dict get $row area] + $cjsw * $side)}]
        }
    }
    return $total
}

# Current into the input pin of an off switch, greatest magnitude over the
# pin at vss with out at vdd and the reverse, in A
proc ::ossamux::equations::leakage {table corner wn wp} {
    set pairs {}
    foreach {case column} {low leak_low_pa_um high leak_high_pa_um} {
        set current 0.0
        foreach device {nfet_01v8 pfet_01v8} w [list $wn $wp] {
            set params [params $table $corner $device]
            set current [expr {$current + [dict get $params $column] * 1e-12 * $w}]
        }
        lappend pairs $case [expr {abs($current)}]
    }
    return [greatest $pairs]
}

# The same for one device's share of that current
proc ::ossamux::equations::device_leakage {table corner device w} {
    set params [params $table $corner $device]
    set pairs {}
    foreach {case column} {low leak_low_pa_um high leak_high_pa_um} {
        lappend pairs $case [expr {abs([dict get $params $column] * 1e-12 * $w)}]
    }
    return [greatest $pairs]
}

# Current into the input pin of an off bulk-switched channel, whose body
# ties touch the pin beside the main devices. A tie leaks only while the
# pin stands at the rail opposite its well's: the nfet tie with the pin at
# vdd and the pfet tie with the pin at vss. A width of 0 leaves a device
# out, so one side's share is had with the other side's widths at 0.
proc ::ossamux::equations::tied_leakage {table corner wn wp tie_n tie_p} {
    set pairs {}
    foreach {case column} {low leak_low_pa_um high leak_high_pa_um} {
        set current 0.0
        foreach device {nfet_01v8 pfet_01v8} w [list $wn $wp] tie [list $tie_n $tie_p] \
                tie_case {high low} {
            set params [params $table $corner $device]
            if {$case eq $tie_case} {
                set w [expr {$w + $tie}]
            }
            set current [expr {$current + [dict get $params $column] * 1e-12 * $w}]
        }
        lappend pairs $case [expr {abs($current)}]
    }
    return [greatest $pairs]
}

# First-order bandwidth of a resistance into a capacitance, in Hz
proc ::ossamux::equations::bandwidth {resistance capacitance} {
    if {$resistance <= 0 || $capacitance <= 0} {
        return -code error "bandwidth needs a resistance and a capacitance above 0"
    }
    return [expr {1.0 / (2.0 * acos(-1) * $resistance * $capacitance)}]
}

# ----------------------------------------------------------------------------
# Well steps
# ----------------------------------------------------------------------------

# Charge that a junction takes up while its reverse bias moves from one
# level to another, in C. The capacitance follows the kit's depletion law
# c = c0 / (1 + v / pb)^m, scaled to pass through c_fit at bias_fit.
proc ::ossamux::equations::junction_step {c_fit bias_fit from to grading potential} {
    foreach {name value} [list capacitance $c_fit bias $bias_fit from $from to $to \
            grading $grading potential $potential] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            return -code error "junction $name '$value' is not a number"
        }
    }
    if {$c_fit < 0} {
        return -code error "junction capacitance $c_fit must not be below 0"
    }
    if {$grading < 0 || $grading >= 1} {
        return -code error "grading $grading must lie from 0 up to 1"
    }
    if {$potential <= 0} {
        return -code error "built-in potential $potential must be above 0"
    }
    foreach bias [list $bias_fit $from $to] {
        if {$bias < 0} {
            return -code error "the law holds for reverse bias only, not $bias V"
        }
    }
    set zero [expr {$c_fit * pow(1.0 + $bias_fit / $potential, $grading)}]
    set power [expr {1.0 - $grading}]
    return [expr {$zero * $potential / $power
        * (pow(1.0 + $to / $potential, $power) - pow(1.0 + $from / $potential, $power))}]
}

# Charge onto out when the switched well of one main device leaves the
# input for its rail, in C, by area, side and gate edge. The nfet's p-well
# falls to vss and the pfet's n-well rises to vdd, so the reverse bias of
# the out-side junctions grows from 0 to vin or to vdd - vin. geometry holds
# the main and edge rows as load takes them, and gradings holds the kit's
# grading and built-in potential for area, side and gate.
#
# The fit reads the junctions at mid-rail. It gives no gate-edge junction of
# its own, so cedge less cov is used, which holds the gate-edge junction and
# the bias dependence of the overlap between the two runs.
proc ::ossamux::equations::well_step {table corner device geometry vin gradings} {
    set params [params $table $corner $device]
    set vdd [dict get [ossamux::models::corner $corner] vdd]
    if {![string is double -strict $vin] || $vin < 0 || $vin > $vdd} {
        return -code error "input level '$vin' is not a level from 0 to $vdd V"
    }
    if {[string match nfet* $device]} {
        set sign -1.0
        set bias $vin
    } else {
        set sign 1.0
        set bias [expr {$vdd - $vin}]
    }

    set units [dict create \
        area [expr {[dict get $params cj_ff_um2] * 1e-15}] \
        side [expr {[dict get $params cjsw_ff_um] * 1e-15}] \
        gate [expr {([dict get $params cedge_ff_um] - [dict get $params cov_ff_um]) * 1e-15}]]
    if {[dict get $units gate] <= 0} {
        return -code error "$device: cedge is not above cov, so no gate-edge junction is left"
    }

    # out-side extent of the fingers in the switched well
    set extents [dict create area 0.0 side 0.0 gate 0.0]
    foreach group {main edge} {
        if {![dict exists $geometry $group]} {
            return -code error "geometry has no $group row"
        }
        set row [dict get $geometry $group]
        foreach key {count width area perimeter sides} {
            if {![dict exists $row $key]} {
                return -code error "geometry $group has no $key"
            }
            if {![string is double -strict [dict get $row $key]]} {
                return -code error "geometry $group $key is not a number: '[dict get $row $key]'"
            }
        }
        set count [dict get $row count]
        if {$count == 0} {
            continue
        }
        set edge [expr {[dict get $row sides] * [dict get $row width]}]
        set perimeter [dict get $row perimeter]
        if {$perimeter < $edge} {
            return -code error "geometry $group: perimeter $perimeter is shorter than its gate edge $edge"
        }
        dict set extents area [expr {[dict get $extents area] + $count * [dict get $row area]}]
        dict set extents side [expr {[dict get $extents side] + $count * ($perimeter - $edge)}]
        dict set extents gate [expr {[dict get $extents gate] + $count * $edge}]
    }

    set result [dict create]
    set total 0.0
    dict for {part extent} $extents {
        if {![dict exists $gradings $part] || [llength [dict get $gradings $part]] != 2} {
            return -code error "gradings need a grading and a potential for $part"
        }
        lassign [dict get $gradings $part] grading potential
        set q [expr {$sign * [junction_step [expr {[dict get $units $part] * $extent}] \
            [expr {$vdd / 2.0}] 0.0 $bias $grading $potential]}]
        dict set result $part $q
        set total [expr {$total + $q}]
    }
    dict set result total $total
    return $result
}

package provide ossamux::equations 0.1
