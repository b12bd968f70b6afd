# ----------------------------------------------------------------------------
# mismatch.test    Tool sigma against sign-off and the Pelgrom estimate
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::mismatch

set scratch [file join $root build test mismatch]
file delete -force $scratch
file mkdir $scratch

set cases [file join $root tests cases]
set stub  [file join $cases mismatch_stub.spice]
set key   spec.ron_mismatch.schematic

proc report {name sigma} {
    global scratch key
    set path [file join $scratch $name.json]
    set handle [open $path w]
    puts $handle "{\"figures\": {\"$key\": $sigma}}"
    close $handle
    return $path
}

proc checked {name report} {
    global scratch stub
    set handle [open [file join $scratch $name.txt] w]
    set status [catch {
        ossamux::mismatch::run [file join $scratch $name] -netlist $stub -report $report \
            -samples 12 -workers 2 -channel $handle
    } message]
    close $handle
    set handle [open [file join $scratch $name.txt] r]
    set text [read $handle]
    close $handle
    return [list $status $message $text]
}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

test mismatch-error-forty {a sigma of 1 over 40 samples has a standard error of 0.1132} -body {
    format %.4f [ossamux::mismatch::standard_error 1.0 40]
} -result 0.1132

test mismatch-error-one {one sample has no sigma} -body {
    ossamux::mismatch::standard_error 1.0 1
} -returnCodes error -result {count must be a whole number of at least 2, not '1'}

test mismatch-error-garbled {a sigma that is not a number fails} -body {
    ossamux::mismatch::standard_error -nan 40
} -returnCodes error -result {sigma '-nan' is not a number}

test mismatch-agree-equal {equal sigmas agree} -body {
    dict get [ossamux::mismatch::agree 0.554 0.554 40] verdict
} -result pass

# Sigmas of 1.0 and x over 40 samples: the band is 3 * 0.1132 * hypot(1, x),
# which x = 1.656 just meets and x = 1.659 just exceeds.
test mismatch-agree-edge {a difference just inside the band passes, just outside fails} -body {
    list [dict get [ossamux::mismatch::agree 1.0 1.656 40] verdict] \
        [dict get [ossamux::mismatch::agree 1.0 1.659 40] verdict]
} -result {pass FAIL}

test mismatch-agree-orders {the band is the same with the greater sigma first or last} -body {
    list [dict get [ossamux::mismatch::agree 1.659 1.0 40] verdict] \
        [dict get [ossamux::mismatch::agree 1.656 1.0 40] verdict]
} -result {FAIL pass}

test mismatch-agree-factor {a factor of 2 does not agree} -body {
    dict get [ossamux::mismatch::agree 0.554 1.108 40] verdict
} -result FAIL

test mismatch-agree-zero {two zero sigmas cannot be judged} -body {
    ossamux::mismatch::agree 0 0 40
} -returnCodes error -result {both sigmas are 0, so their error is 0}

# ----------------------------------------------------------------------------
# Sign-off report
# ----------------------------------------------------------------------------

test mismatch-report-read {the row's sigma is read from the figures} -body {
    ossamux::mismatch::signoff_sigma [file join $cases mismatch_report.json] $key
} -result 0.5540646

test mismatch-report-missing {a missing report fails} -body {
    ossamux::mismatch::signoff_sigma [file join $scratch none.json] $key
} -returnCodes error -match glob -result {sign-off report * cannot be read}

test mismatch-report-garbled {a report that is not JSON fails} -body {
    ossamux::mismatch::signoff_sigma [file join $cases mismatch_report_garbled.json] $key
} -returnCodes error -match glob -result {sign-off report * is not a JSON object}

test mismatch-report-no-figure {a report without the row's figure fails} -body {
    ossamux::mismatch::signoff_sigma [file join $cases mismatch_report_other.json] $key
} -returnCodes error -match glob -result {sign-off report * has no figure spec.ron_mismatch.schematic}

test mismatch-report-text {a figure that is not a number fails} -body {
    ossamux::mismatch::signoff_sigma [file join $cases mismatch_report_text.json] $key
} -returnCodes error -result {figure spec.ron_mismatch.schematic 'n/a' is not a number}

# ----------------------------------------------------------------------------
# Hand estimate
# ----------------------------------------------------------------------------

test mismatch-estimate-tied {the estimate with the bodies tied lies below the one on the rails} -body {
    set table [ossamux::equations::read_table [file join $root lib ossamux fit_table.txt]]
    set sizes [dict create bulk_nfet_w 80 bulk_pfet_w 125 switch_l 0.25]
    set tied [ossamux::mismatch::estimate $table $sizes 0.9]
    set rails [ossamux::equations::mismatch $table tt 0.9 80 125 0.25 rail]
    list [expr {$tied > 0.3 && $tied < 1.0}] [expr {$tied < $rails / 2}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Runs on the two-device stub
# ----------------------------------------------------------------------------

# Twelve samples keep the runs short. Their standard error is a fifth of
# sigma, so the failing report is four times the tool's sigma.
set stub_sigma [dict get [ossamux::montecarlo::run -bench [file join $root benches mismatch.sp] \
    -netlists [list $stub] -samples 12 -figures ron_delta_pct -folder [file join $scratch own] \
    -workers 2] summary ron_delta_pct sigma]

test mismatch-run-agree {a sign-off sigma 10 % off agrees with the tool} -body {
    lassign [checked agree [report agree [expr {1.1 * $stub_sigma}]]] status message text
    list [string match "*differ by*" $message] [regexp {tool sigma \(%\) +\d\.\d+} $text]
} -result {0 1}

test mismatch-run-factor {a sign-off sigma four times the tool's fails} -body {
    lassign [checked factor [report factor [expr {4.0 * $stub_sigma}]]] status message text
    list $status [string match "*differ by*" $message] [string match "*check-mismatch: FAIL*" $text]
} -result {1 1 1}

test mismatch-run-no-report {a run without the sign-off report fails} -body {
    lrange [checked none [file join $scratch none.json]] 0 1
} -match glob -result {1 {sign-off report * cannot be read}}

cleanupTests
