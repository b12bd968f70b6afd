# ----------------------------------------------------------------------------
# release.test    Release offset study: variants, picks and runs
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::release

set scratch [file join $root build test release]
file delete -force $scratch
file mkdir $scratch

set cases [file join $root tests cases]
set handle [open [file join $root cells sizes.txt] r]
set sizes [read $handle]
close $handle

proc study {name range} {
    global scratch cases
    set handle [open [file join $scratch $name.txt] w]
    set status [catch {
        ossamux::release::run [file join $scratch $name] -points {{-1 0.25 0.4}} -workers 2 \
            -range [file join $cases $range] -sampled [file join $cases sampled_far.sp] \
            -channel $handle
    } message]
    close $handle
    return [list $status $message]
}

# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------

test release-variant-rows {the four rows take the new values and every other row stays} -body {
    set text [ossamux::release::variant $sizes -1 0.25 0.4]
    set path [file join $scratch variant.txt]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    set read [ossamux::sizes::load $path]
    set base [ossamux::sizes::load [file join $root cells sizes.txt]]
    set changed {}
    dict for {key value} $read {
        if {$value ne [dict get $base $key]} {
            lappend changed $key $value
        }
    }
    lsort -stride 2 $changed
} -result {body_release_offset -1 bulk_nfet_dummy_w 32 bulk_pfet_dummy_w 50 pfet_out_ratio 0.25}

test release-variant-missing {a sizes text without the offset row fails} -body {
    ossamux::release::variant [regsub -line {^body_release_offset.*$} $sizes {}] 0 0.5 0.5
} -returnCodes error -result {the sizes text holds 0 rows of body_release_offset, not one}

test release-variant-twice {a sizes text with the ratio row twice fails} -body {
    ossamux::release::variant "$sizes\npfet_out_ratio 0.5\n" 0 0.5 0.5
} -returnCodes error -result {the sizes text holds 2 rows of pfet_out_ratio, not one}

test release-variant-no-width {a sizes text without a main width fails} -body {
    ossamux::release::variant [regsub -line {^bulk_pfet_w.*$} $sizes {}] 0 0.5 0.5
} -returnCodes error -result {the sizes text holds no single number for bulk_pfet_w}

test release-variant-off-grid {a share that puts a dummy finger off the grid is refused by the sizes reader} -body {
    set path [file join $scratch off_grid.txt]
    set handle [open $path w]
    puts -nonewline $handle [ossamux::release::variant $sizes 1 1 0.333]
    close $handle
    ossamux::sizes::load $path
} -returnCodes error -match glob -result {*bulk_pfet_dummy_w* = 41.625 in 10 fingers is off the 5 nm grid}

test release-variant-range {an offset of 2 is refused by the sizes reader} -body {
    set path [file join $scratch offset_2.txt]
    set handle [open $path w]
    puts -nonewline $handle [ossamux::release::variant $sizes 2 0.5 0.5]
    close $handle
    ossamux::sizes::load $path
} -returnCodes error -match glob -result {*size 'body_release_offset' = 2 lies outside -1 to 1}

test release-points {three offsets by four ratios, then four dummy shares} -body {
    set points [ossamux::release::points]
    list [llength $points] [lindex $points 0] [lindex $points 11] [lindex $points end]
} -result {16 {-1 0.25 0.5} {1 1 0.5} {1 1 0.45}}

# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------

test release-best-least-orders {the least is found first or last} -body {
    list [ossamux::release::best {a {worst_mv 6.9} b {worst_mv 7.1}} worst_mv least] \
        [ossamux::release::best {a {worst_mv 7.1} b {worst_mv 6.9}} worst_mv least]
} -result {{a 6.9} {b 6.9}}

test release-best-greatest-orders {the greatest is found first or last} -body {
    list [ossamux::release::best {a {least_gain 0.871} b {least_gain 0.868}} least_gain greatest] \
        [ossamux::release::best {a {least_gain 0.868} b {least_gain 0.871}} least_gain greatest]
} -result {{a 0.871} {b 0.871}}

test release-best-missing {a point without the figure fails} -body {
    ossamux::release::best {a {worst_mv 6.9} b {}} worst_mv least
} -returnCodes error -result {point b has no worst_mv}

test release-best-garbled {a figure that is not a number fails} -body {
    ossamux::release::best {a {worst_mv 6.9} b {worst_mv nan}} worst_mv least
} -returnCodes error -result {value of 'b' is not a number: 'nan'}

test release-choose-orders {the least worst among points inside the margin, first or last} -body {
    set inside {mid_magnitude_mv 2.0 least_gain 0.88 worst_mv 5.4}
    set lower  {mid_magnitude_mv 1.0 least_gain 0.87 worst_mv 7.2}
    list [ossamux::release::choose [dict create a $inside b $lower] 2.5 0.707] \
        [ossamux::release::choose [dict create a $lower b $inside] 2.5 0.707]
} -result {{a 5.4} {b 5.4}}

test release-choose-margin {a point just past the margin is passed over, one just inside is kept} -body {
    set past   {mid_magnitude_mv 2.501 least_gain 0.90 worst_mv 4.3}
    set inside {mid_magnitude_mv 2.5 least_gain 0.88 worst_mv 5.4}
    ossamux::release::choose [dict create a $past b $inside] 2.5 0.707
} -result {b 5.4}

test release-choose-gain {a point just under the held gain limit is passed over} -body {
    set weak {mid_magnitude_mv 1.0 least_gain 0.7069 worst_mv 4.0}
    set fair {mid_magnitude_mv 1.0 least_gain 0.707 worst_mv 6.0}
    ossamux::release::choose [dict create a $weak b $fair] 2.5 0.707
} -result {b 6.0}

test release-choose-none {no point inside the margin fails} -body {
    ossamux::release::choose {a {mid_magnitude_mv 3.0 least_gain 0.9 worst_mv 4.3}} 2.5 0.707
} -returnCodes error -result {no point keeps the pedestal at 0.9 V within 2.5 mV and the held gain at least 0.707}

test release-choose-missing {a point without the worst pedestal fails} -body {
    ossamux::release::choose {a {mid_magnitude_mv 1.0 least_gain 0.9}} 2.5 0.707
} -returnCodes error -result {point a has no worst_mv}

# ----------------------------------------------------------------------------
# Runs on stub decks
# ----------------------------------------------------------------------------

test release-run-stub {one point's figures are collected from its three jobs} -body {
    lassign [study stub release_range.sp] status rows
    set row [dict get $rows offset_m1_ratio_0.25_dummy_0.4]
    list $status [dict get $row mid_mv] [dict get $row worst_mv] [dict get $row gain_ss_hot] \
        [dict get $row least_gain]
} -result {0 -0.25 7.0 9.000000e-01 9.000000e-01}

test release-run-no-mid {a range without the mid-rail level fails} -body {
    study no_mid release_range_no_mid.sp
} -result {1 {offset_m1_ratio_0.25_dummy_0.4: no pedestal at 0.9 V}}

test release-run-missing {a range deck that prints no pedestals fails} -body {
    study missing sampled_far.sp
} -match glob -result {1 {offset_m1_ratio_0.25_dummy_0.4: pedestal range printed no range_level_v*}}

cleanupTests
