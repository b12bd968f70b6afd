# ----------------------------------------------------------------------------
# runner.test    Steps, verdict and closing count of tests/run
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases runner]
set scratch [file join $root build test runner]
file delete -force $scratch
file mkdir $scratch

# tests/run in a copy whose make targets, unit run and signoff are stand-ins
proc run {name verdict} {
    global root cases scratch
    set copy [file join $scratch $name]
    file mkdir [file join $copy tests] [file join $copy signoff] [file join $copy bin]
    file copy [file join $root tests run] [file join $copy tests run]
    file copy [file join $cases all.tcl] [file join $copy tests all.tcl]
    file copy [file join $cases Makefile] [file join $copy Makefile]
    file copy [file join $cases pending] [file join $copy signoff pending]
    file copy [file join $cases signoff] [file join $copy bin signoff]
    set path "[file join $copy bin]:$::env(PATH)"
    set status [catch {exec env PATH=$path RUNNER_VERDICT=$verdict bash [file join $copy tests run] 2>@1} output]
    return [list $status [split [regsub {\nchild process exited abnormally$} $output {}] \n]]
}

set open [run open "SIGNOFF OPEN"]
set pass [run pass "SIGNOFF PASS"]
set fail [run fail "SIGNOFF FAIL"]

test runner-open-count {SIGNOFF OPEN passes but is not counted as a passed step} -body {
    lassign $open status lines
    list $status [lindex $lines end]
} -result {0 {18 passed, 0 failed}}

test runner-open-verdict {the verdict stands on its own line beside the count, with the pending rows} -body {
    lindex [lindex $open 1] end-1
} -result {signoff verdict: SIGNOFF OPEN, 2 pending rows}

test runner-pass-count {SIGNOFF PASS is counted as a passed step} -body {
    lassign $pass status lines
    list $status [lindex $lines end-1] [lindex $lines end]
} -result {0 {signoff verdict: SIGNOFF PASS, 2 pending rows} {19 passed, 0 failed}}

test runner-fail-count {SIGNOFF FAIL fails the run} -body {
    lassign $fail status lines
    list $status [lindex $lines end]
} -result {1 {18 passed, 1 failed}}

test runner-step-lines {each step prints a line with its name as it starts} -body {
    set lines [lindex $open 1]
    set starts [lsearch -all -inline -glob $lines "== *"]
    list [llength $starts] [lindex $starts 0] [lindex $starts end-1] [lindex $starts end]
} -result {14 {== unit tests (tests/all.tcl)} {== signoff (signoff run signoff/ossamux.toml)} {== check-mismatch (make check-mismatch)}}

test runner-step-before-output {the signoff line comes before signoff's own output} -body {
    set lines [lindex $open 1]
    expr {[lsearch $lines "== signoff*"] + 1 == [lsearch $lines "lock: pass"]}
} -result 1

cleanupTests
