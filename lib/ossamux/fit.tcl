# ----------------------------------------------------------------------------
# fit.tcl    Equation parameters fitted to single-device runs
# ----------------------------------------------------------------------------

package require ossamux::models
package require ossamux::deck
package require ossamux::ngspice
package require ossamux::equations
package require ossamux::netlist

namespace eval ::ossamux::fit {
    namespace export bench run tied body write

    # the finger that layout draws, and the sweep step
    variable width   5.0
    variable length  0.25
    variable step    0.01

    # points below this share of the largest conductance are leakage
    variable floor   1e-3

    # test sizes of the junction runs, um2 and um
    variable probe   10.0

    # search range of the surface potential term, V
    variable phi_bounds {0.2 8.0}
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

# Single devices at the fitted finger: conductance sweeps with the body at
# the rail and tied to the input, off leakage, and gate and junction
# capacitance at 1 MHz. Each finger carries the diffusion of an inner
# finger, half of a shared strip on each side.
proc ::ossamux::fit::bench {corner} {
    variable width
    variable length
    variable step
    variable probe
    set w $width
    set l $length
    set geometry "w=$w l=$l"
    dict for {key value} [ossamux::netlist::inner_finger $w] {
        append geometry " $key=[format %.4g $value]"
    }
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set vdd [dict get [ossamux::models::corner $corner] vdd]
    set half [expr {$vdd / 2.0}]
    set a [format %g $probe]
    set p [format %g [expr {$w + $probe}]]

    set text [subst -nocommands {* fit of the switch devices
vdd vdd 0 dc {vdd}
vin in 0 dc 0

* conductance, out held 1 mV under the input
ENR onr xnr in 0 1
VNR xnr 0 dc -1m
XNR in vdd onr 0 $nfet $geometry
ENT ont xnt in 0 1
VNT xnt 0 dc -1m
XNT in vdd ont in $nfet $geometry
EPR opr xpr in 0 1
VPR xpr 0 dc -1m
XPR in 0 opr vdd $pfet $geometry
EPT opt xpt in 0 1
VPT xpt 0 dc -1m
XPT in 0 opt in $pfet $geometry

* off leakage, current into the input side
VNL nl 0 dc 0
VNLH nlh 0 dc {vdd}
XNL nl 0 nlh 0 $nfet $geometry
VNH nh 0 dc {vdd}
VNHL nhl 0 dc 0
XNH nh 0 nhl 0 $nfet $geometry
VPL pl 0 dc 0
VPLH plh 0 dc {vdd}
XPL pl vdd plh vdd $pfet $geometry
VPH ph 0 dc {vdd}
VPHL phl 0 dc 0
XPH ph vdd phl vdd $pfet $geometry

* gate to source and drain, on and off
VGNON gnon 0 dc {vdd} ac 1
VSNON snon 0 dc 0
XNON snon gnon snon 0 $nfet $geometry
VGNOFF gnoff 0 dc 0 ac 1
VSNOFF snoff 0 dc 0
XNOFF snoff gnoff snoff 0 $nfet $geometry
VGPON gpon 0 dc 0 ac 1
VSPON spon 0 dc {vdd}
XPON spon gpon spon vdd $pfet $geometry
VGPOFF gpoff 0 dc {vdd} ac 1
VSPOFF spoff 0 dc {vdd}
XPOFF spoff gpoff spoff vdd $pfet $geometry

* gate edges and junctions at mid-rail: off with no diffusion, area only,
* side only, and on with no diffusion
VJN0 jn0 0 dc $half ac 1
XJN0 jn0 0 jn0 0 $nfet w=$w l=$l ad=0 as=0 pd=$w ps=$w
VJNA jna 0 dc $half ac 1
XJNA jna 0 jna 0 $nfet w=$w l=$l ad=$a as=0 pd=$w ps=$w
VJNP jnp 0 dc $half ac 1
XJNP jnp 0 jnp 0 $nfet w=$w l=$l ad=0 as=0 pd=$p ps=$w
VJND jnd 0 dc $half ac 1
XJND jnd vdd jnd 0 $nfet w=$w l=$l ad=0 as=0 pd=$w ps=$w
VJP0 jp0 0 dc $half ac 1
XJP0 jp0 vdd jp0 vdd $pfet w=$w l=$l ad=0 as=0 pd=$w ps=$w
VJPA jpa 0 dc $half ac 1
XJPA jpa vdd jpa vdd $pfet w=$w l=$l ad=$a as=0 pd=$w ps=$w
VJPP jpp 0 dc $half ac 1
XJPP jpp vdd jpp vdd $pfet w=$w l=$l ad=0 as=0 pd=$p ps=$w
VJPD jpd 0 dc $half ac 1
XJPD jpd 0 jpd vdd $pfet w=$w l=$l ad=0 as=0 pd=$w ps=$w

.control
dc vin 0 $vdd $step
let gnr = i(vnr) / 1m
let gnt = i(vnt) / 1m
let gpr = i(vpr) / 1m
let gpt = i(vpt) / 1m
wrdata ${corner}_dc.txt gnr gnt gpr gpt
op
let leak_n_low = -i(vnl)
let leak_n_high = -i(vnh)
let leak_p_low = -i(vpl)
let leak_p_high = -i(vph)
echo "leak_n_low = \$&leak_n_low"
echo "leak_n_high = \$&leak_n_high"
echo "leak_p_low = \$&leak_p_low"
echo "leak_p_high = \$&leak_p_high"
ac lin 1 1e6 1e6
let omega = 2 * pi * 1e6
let c_n_on = imag(i(vsnon)) / omega
let c_n_off = imag(i(vsnoff)) / omega
let c_p_on = imag(i(vspon)) / omega
let c_p_off = imag(i(vspoff)) / omega
let c_n_j0 = -imag(i(vjn0)) / omega
let c_n_ja = -imag(i(vjna)) / omega
let c_n_jp = -imag(i(vjnp)) / omega
let c_n_jd = -imag(i(vjnd)) / omega
let c_p_j0 = -imag(i(vjp0)) / omega
let c_p_ja = -imag(i(vjpa)) / omega
let c_p_jp = -imag(i(vjpp)) / omega
let c_p_jd = -imag(i(vjpd)) / omega
echo "c_n_on = \$&c_n_on"
echo "c_n_off = \$&c_n_off"
echo "c_p_on = \$&c_p_on"
echo "c_p_off = \$&c_p_off"
echo "c_n_j0 = \$&c_n_j0"
echo "c_n_ja = \$&c_n_ja"
echo "c_n_jp = \$&c_n_jp"
echo "c_n_jd = \$&c_n_jd"
echo "c_p_j0 = \$&c_p_j0"
echo "c_p_ja = \$&c_p_ja"
echo "c_p_jp = \$&c_p_jp"
echo "c_p_jd = \$&c_p_jd"
.endc
}]
    return [ossamux::deck::parse $text "fit bench at $corner"]
}

# Sweep written by wrdata: the input level and the four conductances
proc ::ossamux::fit::sweep {path} {
    set data [ossamux::ngspice::columns $path {gnr gnt gpr gpt}]
    if {[llength [dict get $data scale]] < 20} {
        return -code error "$path holds [llength [dict get $data scale]] points, too few to fit"
    }
    dict set data vin [dict get $data scale]
    return $data
}

# ----------------------------------------------------------------------------
# Conduction fits
# ----------------------------------------------------------------------------

# Strong points of a curve, as gate drive, body bias and conductance
proc ::ossamux::fit::Points {vgs vsb g} {
    variable floor
    set top 0.0
    foreach value $g {
        set top [expr {max($top, $value)}]
    }
    if {$top <= 0} {
        return -code error "the conductance never rises above 0"
    }
    set points {}
    foreach a $vgs b $vsb value $g {
        if {$value > $floor * $top} {
            lappend points $a $b $value
        }
    }
    if {[llength $points] < 30} {
        return -code error "only [expr {[llength $points] / 3}] points conduct, too few to fit"
    }
    return $points
}

# Log error of the conductance model over the points
proc ::ossamux::fit::Cost {params points} {
    set cost 0.0
    foreach {vgs vsb g} $points {
        set model [ossamux::equations::unit_conductance $params $vgs $vsb]
        if {!($model > 0)} {
            return Inf
        }
        set cost [expr {$cost + pow(log($model / $g), 2)}]
    }
    return $cost
}

# Beta and theta that fit one threshold and slope best, by least squares on
# beta vg / g - theta veff = 1
proc ::ossamux::fit::Linear {vth n vt points} {
    set saa 0.0
    set sab 0.0
    set sbb 0.0
    set sa 0.0
    set sb 0.0
    foreach {vgs vsb g} $points {
        set x [expr {($vgs - $vth) / (2.0 * $n * $vt)}]
        set soft [expr {$x > 40 ? $x : log(1.0 + exp($x))}]
        set share [expr {1.0 / (1.0 + exp(-$x))}]
        set veff [expr {2.0 * $n * $vt * $soft}]
        set a [expr {$veff * $share / $g}]
        set saa [expr {$saa + $a * $a}]
        set sab [expr {$sab + $a * $veff}]
        set sbb [expr {$sbb + $veff * $veff}]
        set sa [expr {$sa + $a}]
        set sb [expr {$sb + $veff}]
    }
    set det [expr {$saa * $sbb - $sab * $sab}]
    if {$det == 0} {
        return {}
    }
    set beta [expr {($sa * $sbb - $sab * $sb) / $det}]
    set theta [expr {($sa * $sab - $saa * $sb) / $det}]
    if {$beta <= 0} {
        return {}
    }
    return [list $beta $theta]
}

# Threshold, beta, theta and slope from the curve with the body tied
proc ::ossamux::fit::tied {vgs g temp} {
    set vsb [lrepeat [llength $vgs] 0.0]
    set points [Points $vgs $vsb $g]
    set params [dict create temp_c $temp gamma_sqrtv 0.0 phi2_v 0.8]
    set vt [ossamux::equations::thermal $params]

    set best {}
    set grids [list {1.0 3.0 0.1 0.1 1.3 0.02}]
    for {set pass 0} {$pass < 2} {incr pass} {
        lassign [lindex $grids $pass] n1 n2 nstep v1 v2 vstep
        for {set n $n1} {$n <= $n2 + 1e-9} {set n [expr {$n + $nstep}]} {
            for {set vth $v1} {$vth <= $v2 + 1e-9} {set vth [expr {$vth + $vstep}]} {
                set linear [Linear $vth $n $vt $points]
                if {$linear eq ""} {
                    continue
                }
                lassign $linear beta theta
                dict set params vth0_v $vth
                dict set params n_slope $n
                dict set params beta_sq_ua_v2 [expr {$beta * 1e6}]
                dict set params theta_per_v $theta
                set cost [Cost $params $points]
                if {$best eq "" || $cost < [lindex $best 0]} {
                    set best [list $cost $vth $n $beta $theta]
                }
            }
        }
        if {$best eq ""} {
            return -code error "no threshold fits the tied curve"
        }
        lassign $best - vth n
        lappend grids [list [expr {max(0.5, $n - 0.1)}] [expr {$n + 0.1}] 0.01 \
            [expr {$vth - 0.02}] [expr {$vth + 0.02}] 0.001]
    }
    lassign $best cost vth n beta theta
    return [dict create vth0_v $vth n_slope $n beta_sq_ua_v2 [expr {$beta * 1e6}] \
        theta_per_v $theta cost $cost count [expr {[llength $points] / 3}]]
}

# Body factor and surface potential from the curve with the body at the rail.
# The two trade off along a long, flat valley, so for each surface potential
# the body factor is searched on its own before the potential is refined.
# The potential stays within the bounds of the search; a fit that ends on a
# bound is marked.
proc ::ossamux::fit::body {params vgs vsb g} {
    variable phi_bounds
    lassign $phi_bounds least greatest
    set points [Points $vgs $vsb $g]
    set best {}
    set grids [list [list $least $greatest 0.2]]
    for {set pass 0} {$pass < 3} {incr pass} {
        lassign [lindex $grids $pass] p1 p2 pstep
        for {set phi $p1} {$phi <= $p2 + 1e-9} {set phi [expr {$phi + $pstep}]} {
            dict set params phi2_v $phi
            lassign [Gamma $params $points] gamma cost
            if {$best eq "" || $cost < [lindex $best 0]} {
                set best [list $cost $phi $gamma]
            }
        }
        lassign $best - phi
        set step [expr {$pstep / 10.0}]
        lappend grids [list [expr {max($least, $phi - 10 * $step)}] \
            [expr {min($greatest, $phi + 10 * $step)}] $step]
    }
    lassign $best cost phi gamma
    set bound 0
    foreach edge [list $least $greatest] {
        if {abs($phi - $edge) < 1e-9} {
            set phi $edge
            set bound 1
        }
    }
    return [dict create phi2_v $phi gamma_sqrtv $gamma cost $cost bound $bound \
        count [expr {[llength $points] / 3}]]
}

# Body factor of least cost at one surface potential, by golden section
# over 0 to 3 V^0.5
proc ::ossamux::fit::Gamma {params points} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set low 0.0
    set high 3.0
    set a [expr {$high - $ratio * ($high - $low)}]
    set b [expr {$low + $ratio * ($high - $low)}]
    dict set params gamma_sqrtv $a
    set fa [Cost $params $points]
    dict set params gamma_sqrtv $b
    set fb [Cost $params $points]
    for {set step 0} {$step < 40} {incr step} {
        if {$fa <= $fb} {
            set high $b
            set b $a
            set fb $fa
            set a [expr {$high - $ratio * ($high - $low)}]
            dict set params gamma_sqrtv $a
            set fa [Cost $params $points]
        } else {
            set low $a
            set a $b
            set fa $fb
            set b [expr {$low + $ratio * ($high - $low)}]
            dict set params gamma_sqrtv $b
            set fb [Cost $params $points]
        }
    }
    set best [expr {$fa <= $fb ? [list $a $fa] : [list $b $fb]}]

    # the search never lands exactly on a bound
    foreach edge {0.0 3.0} {
        dict set params gamma_sqrtv $edge
        set cost [Cost $params $points]
        if {$cost <= [lindex $best 1]} {
            set best [list $edge $cost]
        }
    }
    return $best
}

# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------

proc ::ossamux::fit::corner {corner data figures} {
    variable width
    variable length
    variable probe
    set setting [ossamux::models::corner $corner]
    set vdd [dict get $setting vdd]
    set temp [dict get $setting temp]
    set vin [dict get $data vin]
    set rows {}
    foreach type {n p} device {nfet_01v8 pfet_01v8} {
        set drive {}
        set bias {}
        foreach v $vin {
            if {$type eq "n"} {
                lappend drive [expr {$vdd - $v}]
                lappend bias $v
            } else {
                lappend drive $v
                lappend bias [expr {$vdd - $v}]
            }
        }
        if {[catch {tied $drive [dict get $data g${type}t] $temp} params]} {
            return -code error "$corner $device, body tied: $params"
        }
        set params [dict merge $params [dict create temp_c $temp device $device]]
        if {[catch {body $params $drive $bias [dict get $data g${type}r]} found]} {
            return -code error "$corner $device, body at the rail: $found"
        }
        dict set params phi2_v [dict get $found phi2_v]
        dict set params gamma_sqrtv [dict get $found gamma_sqrtv]

        foreach name {on off j0 ja jp jd} {
            set c($name) [dict get $figures c_${type}_$name]
        }
        foreach name {low high} {
            set leak($name) [dict get $figures leak_${type}_$name]
        }
        set channel [expr {$c(on) - $c(off)}]
        if {$channel <= 0 || $c(off) <= 0} {
            return -code error "$corner $device: gate capacitance on $c(on) F is not above off $c(off) F"
        }
        set row [dict create \
            corner          $corner \
            device          $device \
            temp_c          $temp \
            l_um            $length \
            w_um            $width \
            vth0_v          [dict get $params vth0_v] \
            gamma_sqrtv     [dict get $params gamma_sqrtv] \
            phi2_v          [dict get $params phi2_v] \
            beta_sq_ua_v2   [expr {[dict get $params beta_sq_ua_v2] * $length / $width}] \
            theta_per_v     [dict get $params theta_per_v] \
            n_slope         [dict get $params n_slope] \
            cox_ff_um2      [expr {$channel * 1e15 / ($width * $length)}] \
            cov_ff_um       [expr {$c(off) * 1e15 / (2.0 * $width)}] \
            cedge_ff_um     [expr {$c(j0) * 1e15 / (2.0 * $width)}] \
            cdummy_ff_um    [expr {$c(jd) * 1e15 / (2.0 * $width)}] \
            cj_ff_um2       [expr {($c(ja) - $c(j0)) * 1e15 / $probe}] \
            cjsw_ff_um      [expr {($c(jp) - $c(j0)) * 1e15 / $probe}] \
            leak_low_pa_um  [expr {$leak(low) * 1e12 / $width}] \
            leak_high_pa_um [expr {$leak(high) * 1e12 / $width}]]
        lappend rows $row
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Run and table
# ----------------------------------------------------------------------------

proc ::ossamux::fit::run {folder {corners ""} {workers 0}} {
    if {$corners eq ""} {
        set corners [ossamux::models::corners locked]
    }
    set jobs {}
    foreach corner $corners {
        lappend jobs fit_$corner [ossamux::deck::text [bench $corner] -corner $corner]
    }
    set results [ossamux::ngspice::run $folder $jobs -workers $workers]
    set names {leak_n_low leak_n_high leak_p_low leak_p_high
        c_n_on c_n_off c_p_on c_p_off c_n_j0 c_n_ja c_n_jp c_n_jd c_p_j0 c_p_ja c_p_jp c_p_jd}
    set rows {}
    foreach corner $corners {
        set result [dict get $results fit_$corner]
        set figures [dict create]
        dict for {name values} [ossamux::ngspice::figures $result $names] {
            if {[llength $values] != 1} {
                return -code error "fit at $corner: figure $name printed [llength $values] times"
            }
            dict set figures $name [lindex $values 0]
        }
        set data [sweep [file join [file dirname [dict get $result log]] ${corner}_dc.txt]]
        lappend rows {*}[corner $corner $data $figures]
    }
    return $rows
}

proc ::ossamux::fit::write {path rows library} {
    variable ::ossamux::equations::columns
    set names [dict keys $columns]
    set lines {}
    lappend lines "# [string repeat - 76]"
    lappend lines "# [file tail $path]    Fitted parameters of the hand equations"
    lappend lines "# [string repeat - 76]"
    lappend lines "#"
    lappend lines "# Generated by bin/ossamux fit from single-device runs on $library."
    lappend lines "# Run the generator again rather than edit this file."
    lappend lines "#"
    lappend lines "# Units: [join [lmap {name unit} $columns {expr {"$name $unit"}}] {, }]"
    lappend lines ""
    set widths {}
    foreach name $names {
        lappend widths [expr {max([string length $name], 9)}]
    }
    set row {}
    foreach name $names width $widths {
        lappend row [format %-*s $width $name]
    }
    lappend lines [string trimright [join $row " "]]
    foreach entry $rows {
        set row {}
        foreach name $names width $widths {
            set value [dict get $entry $name]
            if {$name ni {corner device}} {
                set value [format %.5g $value]
            }
            lappend row [format %-*s $width $value]
        }
        lappend lines [string trimright [join $row " "]]
    }
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

package provide ossamux::fit 0.1
