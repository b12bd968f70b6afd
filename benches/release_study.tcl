# ----------------------------------------------------------------------------
# release_study.tcl    Body release offset, side ratio and dummy share
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::release

set out     [file join $root build release]
set workers 0
foreach {key value} $argv {
    switch -- $key {
        -out     { set out $value }
        -workers { set workers $value }
        default {
            puts stderr "usage: release_study.tcl \[-out FOLDER\] \[-workers N\]"
            exit 2
        }
    }
}

if {[catch {ossamux::release::run $out -workers $workers} message]} {
    puts stderr "release_study: $message"
    exit 1
}
puts "figures in [file join $out figures.txt]"
