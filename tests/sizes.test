# ----------------------------------------------------------------------------
# sizes.test    Sizes file reader
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::sizes

set cases [file join $root tests cases]
set scratch [file join $root build test sizes]
file mkdir $scratch

# Copy of the starting sizes with one line replaced or removed
proc variant {key value} {
    global root scratch
    set handle [open [file join $root tests cases sizes_start.txt] r]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[lindex $line 0] eq $key} {
            if {$value ne ""} {
                lappend lines "$key $value"
            }
        } else {
            lappend lines $line
        }
    }
    close $handle
    set path [file join $scratch $key.txt]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# ----------------------------------------------------------------------------
# Good file
# ----------------------------------------------------------------------------

test sizes-project {the project sizes load} -body {
    set sizes [ossamux::sizes::load [file join $root cells sizes.txt]]
    list [dict get $sizes switch_l] [ossamux::sizes::finger $sizes nfet_w nfet_fingers]
} -result {0.25 5.000}

test sizes-finger-pfet {pfet finger width from total and count} -body {
    set sizes [ossamux::sizes::load [file join $root tests cases sizes_small.txt]]
    ossamux::sizes::finger $sizes pfet_w pfet_fingers
} -result 5.000

# ----------------------------------------------------------------------------
# Bad files
# ----------------------------------------------------------------------------

test sizes-missing-file {a missing file fails} -body {
    ossamux::sizes::load [file join $cases no_such_sizes.txt]
} -returnCodes error -match glob -result {*cannot be read}

test sizes-missing-entry {a missing entry fails and names it} -body {
    ossamux::sizes::load [file join $cases sizes_missing.txt]
} -returnCodes error -match glob -result {*'out_fingers' is missing}

test sizes-garbled {a letter in a number fails} -body {
    ossamux::sizes::load [file join $cases sizes_garbled.txt]
} -returnCodes error -match glob -result {*'nfet_w' is not a number: '16O'}

test sizes-unknown {an unknown name fails} -body {
    set path [variant nfet_width 160]
    set handle [open $path a]
    puts $handle "nfet_width 160"
    close $handle
    ossamux::sizes::load $path
} -returnCodes error -match glob -result {*unknown size 'nfet_width'}

test sizes-twice {a name given twice fails} -body {
    set path [variant edge_fingers 1]
    set handle [open $path a]
    puts $handle "edge_fingers 2"
    close $handle
    ossamux::sizes::load $path
} -returnCodes error -match glob -result {*'edge_fingers' given twice}

test sizes-three-words {a line of three words fails} -body {
    ossamux::sizes::load [variant switch_l "0.25 um"]
} -returnCodes error -match glob -result {*expected a name and a value*}

test sizes-fraction-count {a fractional finger count fails} -body {
    ossamux::sizes::load [variant nfet_fingers 32.5]
} -returnCodes error -match glob -result {*'nfet_fingers' must be a whole number*}

# ----------------------------------------------------------------------------
# Limits, each just past and just inside
# ----------------------------------------------------------------------------

test sizes-length-short {a length under 0.15 fails} -body {
    ossamux::sizes::load [variant switch_l 0.145]
} -returnCodes error -match glob -result {*'switch_l' = 0.145 lies outside 0.15 to 4}

test sizes-length-least {a length of 0.15 loads} -body {
    dict get [ossamux::sizes::load [variant switch_l 0.15]] switch_l
} -result 0.15

test sizes-length-grid {a length off the 5 nm grid fails} -body {
    ossamux::sizes::load [variant switch_l 0.252]
} -returnCodes error -match glob -result {*off the 5 nm grid}

test sizes-count-large {a finger count of 401 fails} -body {
    ossamux::sizes::load [variant nfet_fingers 401]
} -returnCodes error -match glob -result {*'nfet_fingers' = 401 lies outside 1 to 400}

test sizes-finger-grid {a width that splits off the grid fails} -body {
    ossamux::sizes::load [variant nfet_w 160.01]
} -returnCodes error -match glob -result {*'nfet_w' = 160.01 in 32 fingers is off the 5 nm grid}

test sizes-finger-narrow {a finger under 0.42 um fails} -body {
    ossamux::sizes::load [variant nfet_fingers 400]
} -returnCodes error -match glob -result {*under 0.42 um a finger}

test sizes-finger-least {a finger of exactly 0.42 um loads} -body {
    set path [variant nfet_fingers 100]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -line {^nfet_w .*$} $text "nfet_w 42" text
    set handle [open $path w]
    puts $handle $text
    close $handle
    ossamux::sizes::finger [ossamux::sizes::load $path] nfet_w nfet_fingers
} -result 0.420

test sizes-dummy-none {no dummy needs zero width} -body {
    ossamux::sizes::load [variant nfet_dummy_fingers 0]
} -returnCodes error -match glob -result {*'nfet_dummy_w' = 80 needs 'nfet_dummy_fingers' above 0}

cleanupTests
