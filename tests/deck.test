# ----------------------------------------------------------------------------
# deck.test    Bench reading and deck writing
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::deck
package require ossamux::ngspice

set cases [file join $root tests cases]
set scratch [file join $root build test deck]
file delete -force $scratch
file mkdir $scratch

proc write {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# a plain bench: title, body and one control block
set plain [join {
    "* divider"
    "v1   top  0  1.8"
    "r1   top  mid  1k"
    "r2   mid  0    1k"
    ".control"
    "op"
    "let half = v(mid)"
    "print half"
    ".endc"
    ".end"
} \n]\n

proc bench {args} {
    ossamux::deck::parse [join $args \n]\n test
}

# Index of the first deck line that starts with prefix, or -1
proc where {lines prefix} {
    set index 0
    foreach line $lines {
        if {[string match "$prefix*" $line]} {
            return $index
        }
        incr index
    }
    return -1
}

# ----------------------------------------------------------------------------
# Bench reading
# ----------------------------------------------------------------------------

test deck-bench-parts {a bench gives its title, body and control lines} -body {
    set parts [ossamux::deck::parse $plain test]
    list [dict get $parts title] [llength [dict get $parts body]] [dict get $parts control]
} -result {{* divider} 3 {op {let half = v(mid)} {print half}}}

test deck-bench-file {a bench is read from its file} -body {
    dict get [ossamux::deck::bench [write plain.sp $plain]] title
} -result {* divider}

test deck-bench-missing {a bench file that is not there fails, naming it} -body {
    ossamux::deck::bench [file join $scratch absent.sp]
} -returnCodes error -match glob -result {bench */absent.sp cannot be read}

test deck-bench-no-title {a bench whose first line is a dot card has no title} -body {
    bench ".param a=1" "r1 a 0 1k"
} -returnCodes error -result {test: the first line must be a title, not '.param a=1'}

test deck-bench-empty {an empty bench has no title} -body {
    ossamux::deck::parse "" test
} -returnCodes error -result {test: the first line must be a title, not ''}

test deck-bench-lib {a bench that loads models is refused} -body {
    bench "* t" ".lib /somewhere/sky130.lib.spice tt"
} -returnCodes error -result {test:2: a bench must not carry '.lib', the deck writer sets it}

test deck-bench-temp {a bench that sets the temperature is refused} -body {
    bench "* t" "r1 a 0 1k" ".TEMP 85"
} -returnCodes error -result {test:3: a bench must not carry '.temp', the deck writer sets it}

test deck-bench-vdd {a bench that sets the supply is refused} -body {
    bench "* t" ".param vdd = 1.6"
} -returnCodes error -match glob -result {test:2: a bench must not set the supply*}

test deck-bench-mm-switch {a bench that sets the mismatch switch is refused} -body {
    bench "* t" ".param mc_mm_switch=1"
} -returnCodes error -match glob -result {test:2: a bench must not set the supply or the variation switches*}

test deck-bench-pr-switch {a bench that sets the process switch is refused} -body {
    bench "* t" ".param a=2 mc_pr_switch=1"
} -returnCodes error -match glob -result {test:2: a bench must not set the supply or the variation switches*}

test deck-bench-switch-comment {a comment that names a switch is kept} -body {
    llength [dict get [bench "* t" "* mc_mm_switch is set by the loader" "r1 a 0 1k"] body]
} -result 2

test deck-bench-other-param {a parameter whose name starts with vdd is not the supply} -body {
    dict get [bench "* t" ".param vddq=1"] body
} -result {{.param vddq=1}}

test deck-bench-two-controls {two control blocks are refused} -body {
    bench "* t" ".control" "op" ".endc" ".control" "op" ".endc"
} -returnCodes error -result {test:5: only one control block is allowed}

test deck-bench-nested-control {a control block inside another is refused} -body {
    bench "* t" ".control" ".control" ".endc"
} -returnCodes error -result {test:3: only one control block is allowed}

test deck-bench-endc-alone {.endc without .control is refused} -body {
    bench "* t" "r1 a 0 1k" ".endc"
} -returnCodes error -result {test:3: .endc without .control}

test deck-bench-open-control {.control without .endc is refused} -body {
    bench "* t" ".control" "op"
} -returnCodes error -result {test: .control without .endc}

foreach word {setseed reset quit exit} {
    test deck-bench-control-$word "a control block that uses $word is refused" -body {
        bench "* t" ".control" "op" "$word" ".endc"
    } -returnCodes error -result "test:4: the control block must not use '$word', the deck writer does"
}

test deck-bench-after-end {lines after .end are not read} -body {
    dict get [bench "* t" "r1 a 0 1k" ".end" ".lib x tt"] body
} -result {{r1 a 0 1k}}

# ----------------------------------------------------------------------------
# Bench refusals
# ----------------------------------------------------------------------------

proc case {name} {
    global cases
    ossamux::deck::bench [file join $cases $name]
}

test deck-refuse-supply-second-name {a supply set after another parameter is refused} -body {
    case deck_supply_second_name.sp
} -returnCodes error -match glob \
    -result {*/tests/cases/deck_supply_second_name.sp:4: a bench must not set the supply*'.param unit=1 vdd=1.2'}

test deck-refuse-supply-continued {a supply set on a continuation line is refused, past comments} -body {
    case deck_supply_continued.sp
} -returnCodes error -match glob \
    -result {*/tests/cases/deck_supply_continued.sp:6: a bench must not set the supply*'+ vdd=1.2'}

test deck-refuse-supply-after-control {a continuation after .endc is read with the card before .control} -body {
    case deck_supply_after_control.sp
} -returnCodes error -match glob \
    -result {*/tests/cases/deck_supply_after_control.sp:8: a bench must not set the supply*'+ vdd=1.2'}

test deck-refuse-leading-continuation {a continuation line with no card of the bench above it is refused} -body {
    case deck_supply_leading.sp
} -returnCodes error -match glob \
    -result {*/tests/cases/deck_supply_leading.sp:2: a continuation line needs a line of the bench above it*}

test deck-refuse-control-leading-continuation {a control block that opens with a continuation is refused} -body {
    bench "* t" "r1 a 0 1k" ".control" "* temperature" "+ temp=50" ".endc"
} -returnCodes error -result {test:5: a continuation line needs a line of the bench above it: '+ temp=50'}

test deck-refuse-supply-alterparam {a supply changed by alterparam is refused} -body {
    case deck_supply_alterparam.sp
} -returnCodes error -match glob \
    -result {*/tests/cases/deck_supply_alterparam.sp:6: a bench must not set the supply*'alterparam vdd = 1.2'}

test deck-refuse-supply-hash {a '*#' line is a control command and is checked as one} -body {
    case deck_supply_hash.sp
} -returnCodes error -match glob \
    -result {*/tests/cases/deck_supply_hash.sp:4: a bench must not set the supply*'alterparam vdd=1.2'}

foreach {name line} {
    spaced      ".PARAM  VDD = 1.2"
    params      ".params vdd=1.2"
    comma       ".param unit=1, vdd=1.2"
    braces      ".param unit=1 vdd={1.2}"
} {
    test deck-refuse-supply-$name "a supply set as '$line' is refused" -body {
        bench "* t" "r1 a 0 1k" $line
    } -returnCodes error -result "test:3: a bench must not set the supply or the variation switches: '$line'"
}

foreach {name line} {
    upper       "ALTERPARAM Vdd=1.2"
    subcircuit  "alterparam xdut vdd=1.2"
    switch      "alterparam mc_mm_switch=1"
} {
    test deck-refuse-alterparam-$name "'$line' in the control block is refused" -body {
        bench "* t" "r1 a 0 1k" ".control" "op" $line ".endc"
    } -returnCodes error -result "test:5: a bench must not set the supply or the variation switches: '$line'"
}

test deck-refuse-seed-option {a seed fixed by .options is refused} -body {
    case deck_seed_option.sp
} -returnCodes error -match glob \
    -result {*/tests/cases/deck_seed_option.sp:4: a bench must not set seed, the deck writer seeds each sample: '.options seed=7'}

test deck-refuse-seed-control {a seed fixed by set rndseed is refused} -body {
    case deck_seed_control.sp
} -returnCodes error -match glob \
    -result {*/tests/cases/deck_seed_control.sp:5: a bench must not set rndseed, the deck writer seeds each sample: 'set rndseed=7'}

test deck-refuse-temp-option {a temperature set by .options is refused} -body {
    case deck_temp_option.sp
} -returnCodes error -match glob \
    -result {*/tests/cases/deck_temp_option.sp:4: a bench must not set temp, the corner sets the temperature: '.options temp=50'}

test deck-refuse-temp-continued {a temperature set on a continuation of .options is refused} -body {
    case deck_temp_continued.sp
} -returnCodes error -match glob \
    -result {*/tests/cases/deck_temp_continued.sp:5: a bench must not set temp, the corner sets the temperature: '+ temp=50'}

test deck-refuse-temp-control {a temperature set by option in the control block is refused} -body {
    case deck_temp_control.sp
} -returnCodes error -match glob \
    -result {*/tests/cases/deck_temp_control.sp:5: a bench must not set temp, the corner sets the temperature: 'option temp=50'}

test deck-refuse-temp-set {a temperature set as a variable in the control block is refused} -body {
    case deck_temp_set.sp
} -returnCodes error -match glob \
    -result {*/tests/cases/deck_temp_set.sp:6: a bench must not set temp, the corner sets the temperature: 'set temp = 50'}

test deck-refuse-tnom-option {a nominal temperature set by .options is refused} -body {
    case deck_tnom_option.sp
} -returnCodes error -match glob \
    -result {*/tests/cases/deck_tnom_option.sp:4: a bench must not set tnom, the kit sets the nominal temperature: '.options tnom=30'}

test deck-refuse-scale-option {a device scale set by .option is refused} -body {
    case deck_scale_option.sp
} -returnCodes error -match glob \
    -result {*/tests/cases/deck_scale_option.sp:4: a bench must not set scale, the kit sets the scale: '.option scale=1'}

foreach {name line} {
    option-seed    ".option seed=7"
    random-seed    ".option seed=random"
    option-rndseed ".option rndseed=7"
    opt-temp       ".opt temp=50"
    upper-temp     ".OPTIONS TEMP = 50"
    second-temp    ".options reltol=1e-4 temp=50"
} {
    test deck-refuse-$name "'$line' is refused" -body {
        bench "* t" "r1 a 0 1k" $line
    } -returnCodes error -match glob -result "test:3: a bench must not set *: '$line'"
}

foreach {name line} {
    option-seed    "option seed=7"
    spaced-rndseed "set rndseed = 7"
    options-temp   "options temp=50"
    set-tnom       "set tnom=30"
} {
    test deck-refuse-control-$name "'$line' in the control block is refused" -body {
        bench "* t" "r1 a 0 1k" ".control" $line "op" ".endc"
    } -returnCodes error -match glob -result "test:4: a bench must not set *: '$line'"
}

test deck-refuse-threads {a bench that raises the thread count is refused} -body {
    case deck_threads.sp
} -returnCodes error -match glob \
    -result {*/tests/cases/deck_threads.sp:5: a bench must not set num_threads to '4', every run uses one thread*}

test deck-refuse-sample-marker {a bench that echoes a sample marker is refused} -body {
    case deck_sample_marker.sp
} -returnCodes error -match glob \
    -result {*/tests/cases/deck_sample_marker.sp:6: the control block must not echo '@sample'*}

test deck-refuse-include {a bench that includes a file is refused} -body {
    case deck_include.sp
} -returnCodes error -match glob \
    -result {*/tests/cases/deck_include.sp:2: a bench must not carry '.include', the deck writer includes the netlists}

test deck-refuse-source {a bench that sources control commands from a file is refused} -body {
    case deck_source.sp
} -returnCodes error -match glob \
    -result {*/tests/cases/deck_source.sp:5: the control block must not use 'source'*}

test deck-refuse-alias {a bench that renames a command by alias is refused} -body {
    case deck_alias.sp
} -returnCodes error -match glob \
    -result {*/tests/cases/deck_alias.sp:5: the control block must not use 'alias'*}

test deck-refuse-ngbehavior {a bench that sets the compatibility mode is refused} -body {
    case deck_ngbehavior.sp
} -returnCodes error -match glob \
    -result {*/tests/cases/deck_ngbehavior.sp:5: a bench must not set ngbehavior, the runner sets the compatibility mode*}

test deck-refuse-library {a bench that loads models by .library is refused} -body {
    case deck_library.sp
} -returnCodes error -match glob \
    -result {*/tests/cases/deck_library.sp:4: a bench must not carry '.library', the deck writer sets it}

test deck-refuse-hash-setseed {a '*#' line that seeds the draws is refused} -body {
    bench "* t" "r1 a 0 1k" "*# setseed 5"
} -returnCodes error -result {test:3: the control block must not use 'setseed', the deck writer does}

# ----------------------------------------------------------------------------
# Bench lines that are kept
# ----------------------------------------------------------------------------

# Written deck without its model lines, so that it runs without the kit
proc bare {bench} {
    set lines [split [ossamux::deck::text $bench] \n]
    return [join [lsearch -all -inline -not -glob $lines ".lib *"] \n]
}

test deck-keep-pwl-brace {a pwl source that ends in '{vdd})' is written as it stands} -body {
    set bench [case deck_pwl_brace.sp]
    set line {vramp  ramp  0  pwl(0 0 1n {vdd})}
    list [expr {$line in [dict get $bench body]}] \
        [expr {$line in [split [ossamux::deck::text $bench] \n]}]
} -result {1 1}

test deck-keep-pwl-brace-run {ngspice reads the written pwl source up to vdd} -body {
    set deck [bare [case deck_pwl_brace.sp]]
    set result [ossamux::ngspice::run [file join $scratch pwl] [list pwl $deck] -workers 1]
    set figures [dict get $result pwl figures]
    list [expr {abs([dict get $figures ramp_mid] - 0.9) < 1e-3}] \
        [expr {abs([dict get $figures ramp_top] - 1.8) < 1e-3}]
} -result {1 1}

test deck-keep-supply-named {lines that name the supply without setting it are kept} -body {
    set bench [case deck_supply_named.sp]
    list [llength [dict get $bench body]] [llength [dict get $bench control]]
} -result {13 4}

test deck-keep-supply-named-run {the commented supply settings leave vdd at the corner's 1.8 V} -body {
    set deck [bare [case deck_supply_named.sp]]
    set result [ossamux::ngspice::run [file join $scratch named] [list named $deck] -workers 1]
    set figures [dict get $result named figures]
    list [expr {abs([dict get $figures supply_v] - 1.8) < 1e-6}] \
        [expr {abs([dict get $figures half_v] - 0.9) < 1e-6}]
} -result {1 1}

foreach {name line} {
    meas        ".meas tran supply_max max v(vdd)"
    options     ".options reltol=1e-5 trtol=1 abstol=1e-14 vntol=1e-8"
    temp-name   ".options tempx=1"
    compare     ".param flag={ vdd == 1.8 }"
    switch-note "r1 a 0 1k $ mc_mm_switch is set by the loader"
} {
    test deck-keep-$name "'$line' is kept" -body {
        dict get [bench "* t" $line] body
    } -result [list $line]
}

test deck-keep-control {control lines that only read the supply or seeds are kept} -body {
    llength [dict get [bench "* t" "r1 a 0 1k" ".control" "set num_threads = 1" \
        "let vdd_level = 1.8" "echo sample done" "echo done ; quit" "* reset the sweep" \
        "# quit" "set next = ( 1 2 )" "let x = \$&half" ".endc"] control]
} -result 8

# ----------------------------------------------------------------------------
# Deck writing
# ----------------------------------------------------------------------------

test deck-text-order {title, models, temperature, supply, netlist, body, then control} -body {
    set netlist [write cell.spice ".subckt cell a b\nr1 a b 1k\n.ends\n"]
    set lines [split [ossamux::deck::text [ossamux::deck::parse $plain] \
        -corner ss_hot -netlists [list $netlist]] \n]
    set places [list [where $lines "* divider, ss_hot"] [where $lines ".lib "] \
        [where $lines ".temp 85"] [where $lines ".param vdd=1.8"] \
        [where $lines ".include $netlist"] [where $lines "v1 "] [where $lines ".control"] \
        [where $lines "set num_threads=1"] [where $lines ".endc"] [where $lines ".end"]]
    expr {$places eq [lsort -integer $places] && -1 ni $places
          && [lindex $places 7] == [lindex $places 6] + 1}
} -result 1

test deck-text-typical {tt writes its own temperature, not that of ss_hot} -body {
    set lines [split [ossamux::deck::text [ossamux::deck::parse $plain] -corner tt] \n]
    lindex $lines [where $lines ".temp"]
} -result {.temp 27}

test deck-text-title {a given title replaces the bench's} -body {
    lindex [split [ossamux::deck::text [ossamux::deck::parse $plain] -title "probe"] \n] 0
} -result {* probe, tt}

test deck-text-default-run {a bench with no control block is run once} -body {
    set text [ossamux::deck::text [bench "* t" "r1 a 0 1k"]]
    regexp {\.control\nset num_threads=1\nrun\n\.endc\n\.end\n$} $text
} -result 1

test deck-text-seeds {each seed draws after setseed and reset, then runs the steps} -body {
    set text [ossamux::deck::text [ossamux::deck::parse $plain] -variation mismatch -seeds {4 2}]
    regexp {set num_threads=1\necho @sample 4\nsetseed 4\nreset\nop\n.*print half\necho @sample 2\nsetseed 2\nreset\nop\n.*print half\n\.endc} $text
} -result 1

test deck-text-no-switch {no deck writes a variation switch} -body {
    set bench [ossamux::deck::parse $plain]
    set found {}
    foreach {variation seeds} {none {} mismatch 1 global 1} {
        lappend found [regexp -nocase {mc_mm_switch|mc_pr_switch} \
            [ossamux::deck::text $bench -variation $variation -seeds $seeds]]
    }
    set found
} -result {0 0 0}

test deck-text-mismatch-section {mismatch loads the _mm section} -body {
    set lines [split [ossamux::deck::text [ossamux::deck::parse $plain] -variation mismatch -seeds 1] \n]
    lindex [lindex $lines [where $lines ".lib "]] end
} -result tt_mm

test deck-text-seeds-without-variation {seeds without variation are refused} -body {
    ossamux::deck::text [ossamux::deck::parse $plain] -seeds {1 2}
} -returnCodes error -result {seeds need mismatch or global variation}

test deck-text-variation-without-seeds {variation without seeds is refused} -body {
    ossamux::deck::text [ossamux::deck::parse $plain] -variation mismatch
} -returnCodes error -result {mismatch variation needs seeds}

test deck-text-seed-zero {a seed of 0 is refused} -body {
    ossamux::deck::text [ossamux::deck::parse $plain] -variation mismatch -seeds {1 0}
} -returnCodes error -result {seed '0' is not a whole number above 0}

test deck-text-seed-garbled {a seed that is no number is refused} -body {
    ossamux::deck::text [ossamux::deck::parse $plain] -variation mismatch -seeds {1x}
} -returnCodes error -result {seed '1x' is not a whole number above 0}

test deck-text-netlist-missing {a netlist that is not there fails, naming it} -body {
    ossamux::deck::text [ossamux::deck::parse $plain] -netlists [list [file join $scratch absent.spice]]
} -returnCodes error -match glob -result {netlist */absent.spice cannot be read}

test deck-text-unknown-option {an unknown option is refused} -body {
    ossamux::deck::text [ossamux::deck::parse $plain] -temp 50
} -returnCodes error -match glob -result {unknown option '-temp', known: -corner*}

test deck-text-unknown-corner {an unknown corner stops the writer} -body {
    ossamux::deck::text [ossamux::deck::parse $plain] -corner ss_warm
} -returnCodes error -match glob -result {*ss_warm*}

test deck-text-kit {a kit that is not on this machine stops the writer, naming it} -body {
    ossamux::deck::text [ossamux::deck::parse $plain] -kit nokit
} -returnCodes error -match glob -result {*nokit*}

cleanupTests
