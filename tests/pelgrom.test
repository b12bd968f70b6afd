# ----------------------------------------------------------------------------
# pelgrom.test    Threshold mismatch read from the kit models
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::pelgrom

set scratch [file join $root build test pelgrom]
file delete -force $scratch
file mkdir $scratch

proc write {name text} {
    global scratch
    set path [file join $scratch $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Equal to within one part in 1e9
proc near {expected actual} {
    if {![string is double -strict $actual]} {
        return 0
    }
    return [expr {abs($actual - $expected) <= 1e-9 * abs($expected)}]
}
customMatch near near

# Length, width and area factors of the nfet_01v8 delvto
proc nfet_factor {w l} {
    return [expr {(0.008*8/$l + 0.992) * (0.035*7/$w + 0.965) * (0.001*56/($w*$l) + 0.999)}]
}

proc nfet_hand {w l {mult 1}} {
    return [expr {[nfet_factor $w $l] * 3.356e-3 / sqrt($l*$w*$mult)}]
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# ----------------------------------------------------------------------------
# Small model folder
# ----------------------------------------------------------------------------

set models [file join $scratch models]

write models/models_global.spice {* Matching constants of the test devices

.option scale=1.0u

.param
+ sw_tox_ours_nom = 4.1E-09
* constants
+ sw_mm_vth0_ourfet = 4.000e-03 ;  our VT
+ sw_mm_vth0_ourfet_garbled = 3.3e-3x
+ sw_mm_vth0_ourfet_scaled = {2*4.000e-03}
+ sw_mm_tox_ours = {3.4e-03*sw_tox_ours_nom}
}

set subckt {
.subckt  NAME  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_ourfet+sw_mm_vth0_ourfet*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_ourfet_mc}

MNAME  d g s b our_model l = {l} w = {w} nf = {nf}
* + deltox = sw_mm_tox_ours*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
DELVTO
.ends NAME
}

set devices {
    ourfet            {+ delvto = {swx_vth*2}}
    ourfet_fingers    {+ delvto = {sw_mm_vth0_ourfet*AGAUSS(0,1.0,1)/sqrt(nf*4*w*mult)}}
    ourfet_flat       {+ delvto = {sw_vth0_ourfet*1.1+0.002/l}}
    ourfet_garbled    {+ delvto = {sw_mm_vth0_ourfet_garbled*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}}
    ourfet_unknown    {+ delvto = {sw_mm_vth0_ourfet*AGAUSS(0,1.0,1)/ourroot(l*w*mult)}}
    ourfet_unresolved {+ delvto = {swx_ourvth*1.1}}
    ourfet_square     {+ delvto = {sw_mm_vth0_ourfet*AGAUSS(0,1.0,1)**2/sqrt(l*w*mult)}}
    ourfet_cube       {+ delvto = {sw_mm_vth0_ourfet*AGAUSS(0,1.0,1)**3/sqrt(l*w*mult)}}
    ourfet_even       {+ delvto = {abs(swx_vth)}}
    ourfet_nodelvto   {* + delvto = {swx_vth}}
}
set text "* Test devices\n"
foreach {name delvto} $devices {
    append text [string map [list NAME $name DELVTO $delvto] $subckt]
}
write models/models_fet.spice $text

set half [file join $scratch half]
write half/models_fet.spice $text

set empty [file join $scratch empty]
file mkdir $empty

# ----------------------------------------------------------------------------
# Matching constants
# ----------------------------------------------------------------------------

test pelgrom-coefficient-nfet {the nfet_01v8 constant is read from the kit} -body {
    ossamux::pelgrom::coefficient $nfet
} -result 0.003356

test pelgrom-coefficient-pfet {the pfet_01v8 constant is read from the kit} -body {
    ossamux::pelgrom::coefficient $pfet
} -result 0.005856

test pelgrom-coefficient-whole-name {a device name is not matched as a prefix} -body {
    ossamux::pelgrom::coefficient sky130_fd_pr__nfet_01
} -returnCodes error -match glob -result {*defines no sw_mm_vth0_sky130_fd_pr__nfet_01}

test pelgrom-coefficient-ours {a constant is read from a given folder} -body {
    ossamux::pelgrom::coefficient ourfet $models
} -result 0.004

test pelgrom-coefficient-garbled {a constant that is not a number fails} -body {
    ossamux::pelgrom::coefficient ourfet_garbled $models
} -returnCodes error -match glob -result {*sw_mm_vth0_ourfet_garbled = '3.3e-3x' is not a number}

test pelgrom-coefficient-expression {a constant given as an expression fails} -body {
    ossamux::pelgrom::coefficient ourfet_scaled $models
} -returnCodes error -match glob -result {*sw_mm_vth0_ourfet_scaled = '2\*4.000e-03' is not a number}

test pelgrom-coefficient-missing {a device with no constant fails} -body {
    ossamux::pelgrom::coefficient ourfet_absent $models
} -returnCodes error -match glob -result {*defines no sw_mm_vth0_ourfet_absent}

test pelgrom-coefficient-no-file {a missing models_global.spice fails} -body {
    ossamux::pelgrom::coefficient ourfet $empty
} -returnCodes error -match glob -result "model file [file join $empty models_global.spice] cannot be read"

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

test pelgrom-nfet-hand {nfet_01v8 at w 1, l 0.5 matches the hand value} -body {
    ossamux::pelgrom::sigma_vth $nfet 1 0.5
} -match near -result [nfet_hand 1 0.5]

test pelgrom-pfet-hand {pfet_01v8 at w 1, l 0.5 matches the hand value} -body {
    ossamux::pelgrom::sigma_vth $pfet 1 0.5
} -match near -result [expr {5.856e-3 / sqrt(0.5)}]

test pelgrom-hand-rounded {the two hand values to four figures} -body {
    list [format %.4g [ossamux::pelgrom::sigma_vth $nfet 1 0.5]] \
         [format %.4g [ossamux::pelgrom::sigma_vth $pfet 1 0.5]]
} -result {0.007146 0.008282}

test pelgrom-nfet-mult {four in parallel halve the nfet spread} -body {
    expr {[ossamux::pelgrom::sigma_vth $nfet 1 0.5 4] / [ossamux::pelgrom::sigma_vth $nfet 1 0.5 1]}
} -match near -result 0.5

test pelgrom-pfet-mult {four in parallel halve the pfet spread} -body {
    expr {[ossamux::pelgrom::sigma_vth $pfet 1 0.5 4] / [ossamux::pelgrom::sigma_vth $pfet 1 0.5]}
} -match near -result 0.5

test pelgrom-nfet-wide {nfet_01v8 at w 2, l 0.25} -body {
    ossamux::pelgrom::sigma_vth $nfet 2 0.25
} -match near -result [nfet_hand 2 0.25]

test pelgrom-nfet-long {nfet_01v8 at w 0.25, l 2} -body {
    ossamux::pelgrom::sigma_vth $nfet 0.25 2
} -match near -result [nfet_hand 0.25 2]

test pelgrom-nfet-swap {swapping w and l changes the nfet spread} -body {
    set wide [ossamux::pelgrom::sigma_vth $nfet 2 0.25]
    set long [ossamux::pelgrom::sigma_vth $nfet 0.25 2]
    expr {abs($long / $wide - 1) > 0.2}
} -result 1

test pelgrom-pfet-area {the pfet spread follows the area alone} -body {
    expr {[ossamux::pelgrom::sigma_vth $pfet 2 0.25] / [ossamux::pelgrom::sigma_vth $pfet 0.25 2]}
} -match near -result 1.0

test pelgrom-pair-nfet {the pair spread is root two times the device spread} -body {
    ossamux::pelgrom::pair_sigma $nfet 1 0.5
} -match near -result [expr {sqrt(2.0) * [nfet_hand 1 0.5]}]

test pelgrom-pair-pfet {the pfet pair spread at w 1, l 0.5 is twice the constant} -body {
    ossamux::pelgrom::pair_sigma $pfet 1 0.5
} -match near -result [expr {2 * 5.856e-3}]

test pelgrom-kit-missing-device {a device the kit does not hold fails} -body {
    ossamux::pelgrom::sigma_vth sky130_fd_pr__nfet_01v8_none 1 0.5
} -returnCodes error -match glob -result {*holds no subckt sky130_fd_pr__nfet_01v8_none}

test pelgrom-no-kit {an unknown kit fails on its missing model file} -body {
    set folder [file join $::env(PDK_ROOT) nokit libs.tech combined continuous]
    list [catch {ossamux::pelgrom::coefficient $nfet $folder} coefficient] $coefficient \
         [catch {ossamux::pelgrom::sigma_vth $nfet 1 0.5 1 $folder} sigma] $sigma
} -result [list \
    1 "model file [file join $::env(PDK_ROOT) nokit libs.tech combined continuous models_global.spice] cannot be read" \
    1 "model file [file join $::env(PDK_ROOT) nokit libs.tech combined continuous models_fet.spice] cannot be read"]

test pelgrom-no-pdk {an unset PDK_ROOT fails} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    list [catch {ossamux::pelgrom::coefficient $nfet} coefficient] $coefficient \
         [catch {ossamux::pelgrom::sigma_vth $nfet 1 0.5} sigma] $sigma \
         [catch {ossamux::pelgrom::pair_sigma $nfet 1 0.5} pair] $pair
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {1 {PDK_ROOT is not set} 1 {PDK_ROOT is not set} 1 {PDK_ROOT is not set}}

# ----------------------------------------------------------------------------
# Small folder devices
# ----------------------------------------------------------------------------

test pelgrom-ours {the mismatch term is taken through swx_vth} -body {
    ossamux::pelgrom::sigma_vth ourfet 2 0.5 1 $models
} -match near -result [expr {2 * 4e-3}]

test pelgrom-ours-fingers {another subckt parameter keeps its value there} -body {
    ossamux::pelgrom::sigma_vth ourfet_fingers 2 0.5 1 $models
} -match near -result [expr {4e-3 / sqrt(8.0)}]

test pelgrom-ours-flat {a delvto with no AGAUSS term gives zero} -body {
    ossamux::pelgrom::sigma_vth ourfet_flat 2 0.5 1 $models
} -result 0

test pelgrom-ours-missing {a device missing from the file fails} -body {
    ossamux::pelgrom::sigma_vth ourfet_absent 2 0.5 1 $models
} -returnCodes error -match glob -result {*models_fet.spice holds no subckt ourfet_absent}

test pelgrom-ours-no-delvto {a device with no delvto fails} -body {
    ossamux::pelgrom::sigma_vth ourfet_nodelvto 2 0.5 1 $models
} -returnCodes error -match glob -result {*subckt ourfet_nodelvto has no delvto}

test pelgrom-ours-no-fet-file {a missing models_fet.spice fails} -body {
    ossamux::pelgrom::sigma_vth ourfet 2 0.5 1 $empty
} -returnCodes error -result "model file [file join $empty models_fet.spice] cannot be read"

test pelgrom-ours-no-global-file {a missing models_global.spice fails} -body {
    ossamux::pelgrom::sigma_vth ourfet 2 0.5 1 $half
} -returnCodes error -result "model file [file join $half models_global.spice] cannot be read"

test pelgrom-ours-garbled {a garbled constant in delvto fails} -body {
    ossamux::pelgrom::sigma_vth ourfet_garbled 2 0.5 1 $models
} -returnCodes error -match glob -result {*sw_mm_vth0_ourfet_garbled = '3.3e-3x' is not a number}

test pelgrom-ours-unknown {an unknown function fails and is named} -body {
    ossamux::pelgrom::sigma_vth ourfet_unknown 2 0.5 1 $models
} -returnCodes error -result {delvto of ourfet_unknown: unknown function 'ourroot'}

test pelgrom-ours-unresolved {an undefined swx_ parameter fails and is named} -body {
    ossamux::pelgrom::sigma_vth ourfet_unresolved 2 0.5 1 $models
} -returnCodes error -result {delvto of ourfet_unresolved: 'swx_ourvth' is not defined in the subckt}

test pelgrom-ours-square {a draw that enters squared fails} -body {
    ossamux::pelgrom::sigma_vth ourfet_square 2 0.5 1 $models
} -returnCodes error -match glob -result {delvto of ourfet_square is not linear*}

test pelgrom-ours-cube {a draw that enters cubed fails} -body {
    ossamux::pelgrom::sigma_vth ourfet_cube 2 0.5 1 $models
} -returnCodes error -match glob -result {delvto of ourfet_cube is not linear*}

test pelgrom-ours-even {a draw that enters through abs fails} -body {
    ossamux::pelgrom::sigma_vth ourfet_even 2 0.5 1 $models
} -returnCodes error -match glob -result {delvto of ourfet_even is not linear*}

test pelgrom-closing-balanced {the closing parenthesis is found past an inner pair} -body {
    ossamux::pelgrom::Closing {agauss ( 0 , ( 1 ) , 1 ) + 2} 1 here
} -result 9

test pelgrom-closing-unbalanced {a parenthesis that is never closed fails} -body {
    ossamux::pelgrom::Closing {agauss ( 0 , ( 1 , 1 )} 1 {delvto of ourfet}
} -returnCodes error -result {delvto of ourfet: unbalanced parentheses}

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

set cases {
    zero-w      {0 0.5 1}    {w = '0' is not a positive number}
    negative-w  {-1 0.5 1}   {w = '-1' is not a positive number}
    text-w      {wide 0.5 1} {w = 'wide' is not a positive number}
    zero-l      {1 0 1}      {l = '0' is not a positive number}
    negative-l  {1 -0.5 1}   {l = '-0.5' is not a positive number}
    text-l      {1 {} 1}     {l = '' is not a positive number}
    zero-mult   {1 0.5 0}    {mult = '0' is not a positive number}
    negative-m  {1 0.5 -4}   {mult = '-4' is not a positive number}
    text-mult   {1 0.5 four} {mult = 'four' is not a positive number}
    nan-w       {NaN 0.5 1}  {w = 'NaN' is not a positive number}
    infinite-l  {1 Inf 1}    {l = 'Inf' is not a positive number}
}
foreach {name sizes message} $cases {
    test pelgrom-size-$name "w, l and mult must be positive numbers: $sizes" -body {
        ossamux::pelgrom::sigma_vth $nfet {*}$sizes
    } -returnCodes error -result $message
}

test pelgrom-size-pair {the pair spread checks its sizes too} -body {
    ossamux::pelgrom::pair_sigma $pfet 1 -0.5
} -returnCodes error -result {l = '-0.5' is not a positive number}

cleanupTests
