# ----------------------------------------------------------------------------
# sizes.test    Sizes file reader
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::sizes
package require ossamux::sizing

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

proc load_case {name} {
    global cases
    ossamux::sizes::load [file join $cases $name]
}

proc contents {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Folder holding only a copy of sizes_start.txt as its sizes.txt
proc target_folder {name} {
    global cases scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases sizes_start.txt] [file join $folder sizes.txt]
    return $folder
}

# Every entry of a folder, hidden ones too
proc folder_files {folder} {
    set names [glob -nocomplain -tails -directory $folder *]
    foreach name [glob -nocomplain -tails -directory $folder -types hidden *] {
        if {$name ni {. ..}} {
            lappend names $name
        }
    }
    lsort $names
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

# ----------------------------------------------------------------------------
# Number forms
# ----------------------------------------------------------------------------

test sizes-nan {a capacitor side of NaN fails} -body {
    load_case sizes_nan.txt
} -returnCodes error -match glob -result {*sizes_nan.txt:63: size 'cap_side' is not a plain decimal: 'NaN'}

test sizes-inf {a capacitor side of Inf fails} -body {
    load_case sizes_inf.txt
} -returnCodes error -match glob -result {*sizes_inf.txt:63: size 'cap_side' is not a plain decimal: 'Inf'}

test sizes-octal {a finger count with a leading zero fails} -body {
    load_case sizes_octal.txt
} -returnCodes error -match glob -result {*sizes_octal.txt:18: size 'nfet_fingers' is not a plain decimal: '036'}

test sizes-hex {a finger count in hex fails} -body {
    load_case sizes_hex.txt
} -returnCodes error -match glob -result {*sizes_hex.txt:18: size 'nfet_fingers' is not a plain decimal: '0x6'}

test sizes-exponent {a side in exponent form fails} -body {
    load_case sizes_exponent.txt
} -returnCodes error -match glob -result {*sizes_exponent.txt:63: size 'cap_side' is not a plain decimal: '2.22e1'}

test sizes-plus {a width with a plus sign fails} -body {
    load_case sizes_plus.txt
} -returnCodes error -match glob -result {*sizes_plus.txt:61: size 'diode_w' is not a plain decimal: '+10'}

test sizes-minus-zero {a count of -0 fails} -body {
    load_case sizes_minus_zero.txt
} -returnCodes error -match glob -result {*sizes_minus_zero.txt:21: size 'edge_fingers' is not a plain decimal: '-0'}

test sizes-leading-point {a width without a digit before the point fails} -body {
    load_case sizes_leading_point.txt
} -returnCodes error -match glob -result {*sizes_leading_point.txt:61: size 'diode_w' is not a plain decimal: '.5'}

test sizes-trailing-point {a width without a digit after the point fails} -body {
    load_case sizes_trailing_point.txt
} -returnCodes error -match glob -result {*sizes_trailing_point.txt:61: size 'diode_w' is not a plain decimal: '10.'}

test sizes-leading-zero {a width of 0.45 loads} -body {
    dict get [load_case sizes_leading_zero.txt] diode_w
} -result 0.45

test sizes-count-zero {an edge finger count of 0 loads} -body {
    dict get [load_case sizes_edge_zero.txt] edge_fingers
} -result 0

test sizes-offset-negative {a release offset of -1 loads} -body {
    dict get [load_case sizes_offset_negative.txt] body_release_offset
} -result -1

test sizes-offset-plus {a release offset of +1 fails} -body {
    load_case sizes_offset_plus.txt
} -returnCodes error -match glob -result {*sizes_offset_plus.txt:57: size 'body_release_offset' is not a plain decimal: '+1'}

test sizes-garbled-line {a letter in a number names the file and line} -body {
    load_case sizes_garbled.txt
} -returnCodes error -match glob -result {*sizes_garbled.txt:13: size 'nfet_w' is not a number: '16O'}

test sizes-brace {an open brace before a value names the file and line} -body {
    load_case sizes_brace.txt
} -returnCodes error -match glob -result "*sizes_brace.txt:13: size 'nfet_w' is not a number: '\{160'"

test sizes-number-name {a row named by a number fails} -body {
    load_case sizes_number_name.txt
} -returnCodes error -match glob -result {*sizes_number_name.txt:64: unknown size '0.42'}

test sizes-folder {a folder in place of the file fails} -body {
    ossamux::sizes::load $cases
} -returnCodes error -match glob -result {sizes file * cannot be read}

# ----------------------------------------------------------------------------
# Grid of the single widths and lengths
# ----------------------------------------------------------------------------

test sizes-grid-body-nfet {body_nfet_w 1 nm off the grid fails} -body {
    load_case sizes_body_nfet_grid.txt
} -returnCodes error -match glob -result {*sizes_body_nfet_grid.txt:52: size 'body_nfet_w' = 2.001 is off the 5 nm grid}

test sizes-grid-body-pfet {body_pfet_w 1 nm under the grid fails} -body {
    load_case sizes_body_pfet_grid.txt
} -returnCodes error -match glob -result {*sizes_body_pfet_grid.txt:53: size 'body_pfet_w' = 4.004 is off the 5 nm grid}

test sizes-grid-pad-res {pad_res_w 1 nm off the grid fails} -body {
    load_case sizes_pad_res_grid.txt
} -returnCodes error -match glob -result {*sizes_pad_res_grid.txt:58: size 'pad_res_w' = 5.731 is off the 5 nm grid}

test sizes-grid-diode-w {diode_w 1 nm off the grid fails} -body {
    load_case sizes_diode_w_grid.txt
} -returnCodes error -match glob -result {*sizes_diode_w_grid.txt:61: size 'diode_w' = 10.001 is off the 5 nm grid}

test sizes-grid-diode-l {diode_l 1 nm under the grid fails} -body {
    load_case sizes_diode_l_grid.txt
} -returnCodes error -match glob -result {*sizes_diode_l_grid.txt:62: size 'diode_l' = 10.004 is off the 5 nm grid}

test sizes-grid-cap {cap_side 1 nm off the grid fails} -body {
    load_case sizes_cap_grid.txt
} -returnCodes error -match glob -result {*sizes_cap_grid.txt:63: size 'cap_side' = 22.201 is off the 5 nm grid}

test sizes-grid-half-step {cap_side half a grid step off fails} -body {
    load_case sizes_cap_half_step.txt
} -returnCodes error -match glob -result {*sizes_cap_half_step.txt:63: size 'cap_side' = 22.2025 is off the 5 nm grid}

test sizes-grid-on {single widths exactly on the grid load} -body {
    set sizes [load_case sizes_grid_on.txt]
    lmap key {body_nfet_w body_pfet_w pad_res_w diode_w diode_l cap_side} {dict get $sizes $key}
} -result {2.005 4.005 5.735 10.005 10.005 22.205}

test sizes-grid-length-fine {a length 1 pm off the grid fails} -body {
    load_case sizes_length_fine.txt
} -returnCodes error -match glob -result {*sizes_length_fine.txt:12: size 'switch_l' = 0.250000001 is off the 5 nm grid}

test sizes-grid-finger-fine {a width 1 pm off the grid in 32 fingers fails} -body {
    load_case sizes_finger_fine.txt
} -returnCodes error -match glob -result {*sizes_finger_fine.txt:13: 'nfet_w' = 160.000000001 in 32 fingers is off the 5 nm grid}

# ----------------------------------------------------------------------------
# Writing the switch rows
# ----------------------------------------------------------------------------

test sizes-write-off-grid {a width off the grid leaves the target as it was and no file beside it} -body {
    set folder [target_folder write_off_grid]
    set target [file join $folder sizes.txt]
    set before [contents $target]
    set sizes [load_case sizes_start.txt]
    dict set sizes nfet_w 160.013
    set status [catch {ossamux::sizing::write_sizes [file join $cases sizes_start.txt] $target $sizes} message]
    list $status [string match "*'nfet_w' = 160.013 in 32 fingers is off the 5 nm grid" $message] \
        [expr {[contents $target] eq $before}] [folder_files $folder]
} -result {1 1 1 sizes.txt}

test sizes-write-nan {a width of NaN leaves the target as it was and no file beside it} -body {
    set folder [target_folder write_nan]
    set target [file join $folder sizes.txt]
    set before [contents $target]
    set sizes [load_case sizes_start.txt]
    dict set sizes pfet_w NaN
    set status [catch {ossamux::sizing::write_sizes [file join $cases sizes_start.txt] $target $sizes} message]
    list $status [string match "*size 'pfet_w' is not a plain decimal: 'NaN'" $message] \
        [expr {[contents $target] eq $before}] [folder_files $folder]
} -result {1 1 1 sizes.txt}

test sizes-write-good {good rows replace the target and leave no file beside it} -body {
    set folder [target_folder write_good]
    set target [file join $folder sizes.txt]
    set sizes [load_case sizes_start.txt]
    dict set sizes nfet_w 170
    dict set sizes nfet_fingers 34
    ossamux::sizing::write_sizes [file join $cases sizes_start.txt] $target $sizes
    list [dict get [ossamux::sizes::load $target] nfet_w] [folder_files $folder]
} -result {170 sizes.txt}

test sizes-write-bare-row {a source row without a value fails and names it} -body {
    set folder [target_folder write_bare_row]
    set target [file join $folder sizes.txt]
    set before [contents $target]
    set status [catch {ossamux::sizing::write_sizes [file join $cases sizes_bare_row.txt] $target \
        [load_case sizes_start.txt]} message]
    list $status [string match "*sizes_bare_row.txt:13: row of nfet_w has no value" $message] \
        [expr {[contents $target] eq $before}] [folder_files $folder]
} -result {1 1 1 sizes.txt}

cleanupTests
