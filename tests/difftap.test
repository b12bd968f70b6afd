# ----------------------------------------------------------------------------
# difftap.test    Kit rule difftap.11 on built GDS
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossamux::difftap

set scratch [file join $root build test difftap]
file delete -force $scratch
file mkdir $scratch

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
set kit [ossamux::difftap::deck]
set report [file join $root tests cases difftap_report.lyrdb]

# Test cells, all from one KLayout run: name, kind, gap to the n-well in um
set cells [file join $scratch cells]
file mkdir $cells
set specs {
    ptap_near ptap 0.12
    ptap_rule ptap 0.13
    ntap_near ntap 0.12
    uhvi_near uhvi 0.12
    pair_near pair 0.12
    a_near    ptap 0.12
    b_clear   ptap 0.13
    a_clear   ptap 0.13
    b_near    ptap 0.12
}
exec klayout -zz -r [file join $root tests cases difftap_cells.py] -rd out=$cells \
    -rd cells=[join [lmap {name kind gap} $specs {string cat $name:$kind:$gap}] ,] 2>@1

# A GDS folder holding copies of the named test cells
proc folder {name args} {
    global scratch cells
    set folder [file join $scratch $name]
    file mkdir $folder
    foreach cell $args {
        file copy -force [file join $cells $cell.gds] $folder
    }
    return $folder
}

# Exit status and output of check-difftap on a folder, the last line apart
proc check {gds args} {
    global root scratch
    set out [file join $scratch out [file tail $gds]]
    set status [catch {exec tclsh [file join $root bin ossamux] check-difftap \
        -gds $gds -out $out {*}$args 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
        set output [regsub {\nchild process exited abnormally$} $output {}]
    }
    return [list $status [lindex [split $output \n] end] $output]
}

# A copy of the kit deck without the lines that match a pattern
proc deck_without {name pattern} {
    global kit scratch
    set handle [open $kit r]
    set lines [split [read $handle] \n]
    close $handle
    set kept [lsearch -all -inline -not -regexp $lines $pattern]
    if {[llength $kept] != [llength $lines] - 1} {
        error "the pattern $pattern matches [expr {[llength $lines] - [llength $kept]}] lines of the kit deck"
    }
    set copy [file join $scratch $name.lydrc]
    set handle [open $copy w]
    puts -nonewline $handle [join $kept \n]
    close $handle
    return $copy
}

# ----------------------------------------------------------------------------
# Rule from the deck
# ----------------------------------------------------------------------------

test difftap-rule-kit {the kit deck gives its difftap.11 line after the four layers it reads} -body {
    dict values [ossamux::difftap::rule $kit]
} -result {{tap = polygons(65, 44)} {nwell = polygons(64, 20)} {psdm = polygons(94, 20)} {uhvi = polygons(74, 22)} {tap.not(uhvi).and(psdm).separation(nwell, 0.13, euclidian).output("difftap.11", "difftap.11 : min. p+tap spacing to nwell : 0.13um")}}

test difftap-rule-nested {layers are followed through their own definitions, the last one before the rule counts, and entities are undone} -body {
    ossamux::difftap::rule [file join $root tests cases difftap_deck.lydrc]
} -result {7 {base = polygons(65, 44)} 8 {tap = base.and(polygons(65, 20))} 9 {psdm = polygons(94, 20)} 11 {nwell = polygons(64, 20)} 12 {uhvi = polygons(74, 22)} 18 {tap.not(uhvi).and(psdm).separation(nwell, 0.13, euclidian).output("difftap.11", "difftap.11 : p+tap < 0.13um from nwell")}}

test difftap-rule-missing {a deck without the difftap.11 line cannot give the rule} -body {
    ossamux::difftap::rule [deck_without no_rule {\.output\("difftap\.11"}]
} -returnCodes error -match glob -result {the deck * holds no line whose output is difftap.11}

test difftap-rule-no-deck {a deck that is not there cannot be read} -body {
    ossamux::difftap::rule [file join $scratch nokit.lydrc]
} -returnCodes error -match glob -result {cannot read the deck *nokit.lydrc*}

test difftap-script {the generated script names the deck lines it was taken from} -body {
    set text [ossamux::difftap::script $kit]
    list [regexp {lines 88, 89, 103, 131, 277 of} $text] \
        [regexp {\n  tap.not\(uhvi\)[^\n]*"difftap\.11"} $text]
} -result {1 1}

# ----------------------------------------------------------------------------
# Report and verdict
# ----------------------------------------------------------------------------

test difftap-markers {each marker of a report is read as a box in um} -body {
    ossamux::difftap::markers $report pair_near
} -result {{0.5 -0.05 0.62 0.55} {-0.12 -0.05 0 0.55}}

# Markers of a garbled copy of the report
proc garbled {from to} {
    global report scratch
    set handle [open $report r]
    set text [read $handle]
    close $handle
    set copy [file join $scratch garbled.lyrdb]
    set handle [open $copy w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    ossamux::difftap::markers $copy pair_near
}

test difftap-markers-value {a marker value without coordinates is not read} -body {
    garbled {(0,0;0,0.5)/(-0.12,0.55;-0.12,-0.05)} {none}
} -returnCodes error -match glob -result {unparsed marker in *: edge-pair: none}

test difftap-markers-odd {a marker value with an odd count of numbers is not read} -body {
    garbled {(0,0;0,0.5)} {(0,0;0)}
} -returnCodes error -match glob -result {unparsed marker in *}

test difftap-markers-category {a report without the difftap.11 category fails} -body {
    garbled {<name>difftap.11</name>} {<name>difftap.1</name>}
} -returnCodes error -match glob -result {the report * holds no category difftap.11}

test difftap-markers-other {an item of another category fails} -body {
    garbled {<category>'difftap.11'</category>
   <cell>pair_near</cell>} {<category>'difftap.1'</category>
   <cell>pair_near</cell>}
} -returnCodes error -match glob -result {an item of * is of category 'difftap.1', not difftap.11}

test difftap-markers-cut {a report cut short fails} -body {
    garbled {</report-database>} {}
} -returnCodes error -match glob -result {the report * is cut short}

test difftap-markers-cell {a report of another cell fails} -body {
    garbled {<top-cell>pair_near</top-cell>} {<top-cell>a_near</top-cell>}
} -returnCodes error -match glob -result {the report * is not of the cell pair_near}

test difftap-markers-missing {a report that is not there fails} -body {
    ossamux::difftap::markers [file join $scratch none.lyrdb] pair_near
} -returnCodes error -match glob -result {no report *none.lyrdb}

test difftap-first-right-first {the marker of least x is named when it comes last} -body {
    ossamux::difftap::failures {cell {{0.5 -0.05 0.62 0.55} {-0.12 -0.05 0 0.55}}}
} -result {{cell: 2 markers, first at (-0.060, 0.250) um}}

test difftap-first-left-first {the marker of least x is named when it comes first} -body {
    ossamux::difftap::failures {cell {{-0.12 -0.05 0 0.55} {0.5 -0.05 0.62 0.55}}}
} -result {{cell: 2 markers, first at (-0.060, 0.250) um}}

test difftap-first-tie {of markers at one x the one of least y is named, in either order} -body {
    list [ossamux::difftap::failures {cell {{0 2 1 3} {0 0 1 1}}}] \
        [ossamux::difftap::failures {cell {{0 0 1 1} {0 2 1 3}}}]
} -result {{{cell: 2 markers, first at (0.500, 0.500) um}} {{cell: 2 markers, first at (0.500, 0.500) um}}}

test difftap-clean {cells without markers give no failure} -body {
    ossamux::difftap::failures {a {} b {}}
} -result {}

# ----------------------------------------------------------------------------
# Check on test cells
# ----------------------------------------------------------------------------

test difftap-near {a p-tap 0.12 um from an n-well fails with its marker in um} -body {
    lrange [check [folder near ptap_near]] 0 1
} -result {1 {check-difftap: FAIL: ptap_near: 1 marker, first at (0.560, 0.250) um}}

test difftap-at-rule {a p-tap 0.13 um from an n-well passes} -body {
    lrange [check [folder at_rule ptap_rule]] 0 1
} -result {0 {check-difftap: pass}}

test difftap-ntap {an n+ tap 0.12 um from an n-well is not judged by the rule} -body {
    lrange [check [folder ntap ntap_near]] 0 1
} -result {0 {check-difftap: pass}}

test difftap-uhvi {a p-tap under uhvi 0.12 um from an n-well is not judged by the rule} -body {
    lrange [check [folder uhvi uhvi_near]] 0 1
} -result {0 {check-difftap: pass}}

test difftap-pair {two markers are counted and the left one is named} -body {
    lrange [check [folder pair pair_near]] 0 1
} -result {1 {check-difftap: FAIL: pair_near: 2 markers, first at (-0.060, 0.250) um}}

test difftap-order-near-first {of two cells the failing one is named when it comes first} -body {
    lassign [check [folder near_first a_near b_clear]] status last output
    list $status [lsearch -all -inline [split $output \n] *FAIL*]
} -result {1 {{check-difftap: FAIL: a_near: 1 marker, first at (0.560, 0.250) um}}}

test difftap-order-near-last {of two cells the failing one is named when it comes last} -body {
    lassign [check [folder near_last a_clear b_near]] status last output
    list $status [lsearch -all -inline [split $output \n] *FAIL*]
} -result {1 {{check-difftap: FAIL: b_near: 1 marker, first at (0.560, 0.250) um}}}

# ----------------------------------------------------------------------------
# Inputs that cannot be checked
# ----------------------------------------------------------------------------

test difftap-empty {an empty GDS folder fails} -body {
    lrange [check [folder empty]] 0 1
} -match glob -result {1 {check-difftap: cannot run: no GDS in *empty}}

test difftap-no-folder {a GDS folder that is not there fails} -body {
    lrange [check [file join $scratch nofolder]] 0 1
} -match glob -result {1 {check-difftap: cannot run: no GDS folder *nofolder}}

test difftap-garbled {a garbled GDS beside a clean one fails} -body {
    set gds [folder garbled ptap_rule]
    set handle [open [file join $gds garbled.gds] w]
    puts $handle "not a GDS stream"
    close $handle
    lrange [check $gds] 0 1
} -match glob -result {1 {check-difftap: cannot run: klayout failed*garbled.gds*}}

test difftap-cell-name {a GDS whose top cell is not named like its file fails} -body {
    set gds [folder renamed]
    file copy [file join $cells ptap_near.gds] [file join $gds renamed.gds]
    lrange [check $gds] 0 1
} -match glob -result {1 {check-difftap: cannot run: klayout failed*renamed*not found*}}

test difftap-no-rule {a deck without the difftap.11 line fails} -body {
    lrange [check [folder no_rule ptap_rule] -deck [deck_without no_rule {\.output\("difftap\.11"}]] 0 1
} -match glob -result {1 {check-difftap: cannot run: the deck * holds no line whose output is difftap.11}}

test difftap-no-layer {a deck without a layer that the rule reads fails} -body {
    lrange [check [folder no_layer ptap_rule] -deck [deck_without no_layer {^uhvi = }]] 0 1
} -match glob -result {1 {check-difftap: cannot run: klayout failed*uhvi*}}

test difftap-no-klayout {the check fails when klayout is not on the path} -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join $scratch nopath]
    try {
        set status [catch {exec [info nameofexecutable] [file join $root bin ossamux] check-difftap \
            -gds [folder no_klayout ptap_rule] -out [file join $scratch out no_klayout] 2>@1} output]
    } finally {
        set ::env(PATH) $saved
    }
    list $status [lindex [split $output \n] 0]
} -match glob -result {1 {check-difftap: cannot run: klayout failed*}}

# ----------------------------------------------------------------------------
# Drawn cell
# ----------------------------------------------------------------------------

# iso_nfet built from a copy of the layout scripts, with a patch or without,
# into a GDS folder of its own
proc drawn {name {patch ""}} {
    global root scratch
    set copy [file join $scratch $name]
    file mkdir $copy
    foreach item {layout lib cells} {
        file copy [file join $root $item] $copy
    }
    if {$patch ne ""} {
        exec patch -p1 -d $copy -i [file join $root tests cases $patch] 2>@1
    }
    set ::env(OSSAMUX_BUILD) [file join $copy build]
    set status [catch {exec magic -dnull -noconsole -rcfile \
        [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
        [file join $copy layout iso_nfet.tcl] </dev/null 2>@1} output]
    unset ::env(OSSAMUX_BUILD)
    if {$status} {
        error "iso_nfet did not build: [string range $output end-400 end]"
    }
    set gds [file join $copy gds]
    file mkdir $gds
    file copy [file join $copy build gds iso_nfet.gds] $gds
    return $gds
}

test difftap-drawn {the drawn iso_nfet passes} -body {
    lrange [check [drawn drawn]] 0 1
} -result {0 {check-difftap: pass}}

test difftap-drawn-gap {iso_nfet with its substrate ring 0.12 um from the n-well band fails} -body {
    lassign [check [drawn gap difftap_ring_gap.patch]] status last output
    list $status [regexp {^check-difftap: FAIL: iso_nfet: \d+ markers?, first at} $last]
} -result {1 1}

# A p-tap strip 4 um long beside an n-well with its own tap, which breaks
# no n-well rule when it comes too near
proc strip {name gap} {
    global root scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    exec klayout -zz -r [file join $root tests cases difftap_long_strip.py] \
        -rd cellname=$name -rd gap=$gap -rd out=[file join $folder $name.gds] 2>@1
    return $folder
}

test difftap-strip-near {a long p-tap strip 0.12 um from an n-well fails} -body {
    lassign [check [strip strip_near 0.12]] status last
    list $status [regexp {^check-difftap: FAIL: strip_near: 1 marker, first at} $last]
} -result {1 1}

test difftap-strip-rule {a long p-tap strip 0.13 um from an n-well passes} -body {
    lrange [check [strip strip_rule 0.13]] 0 1
} -result {0 {check-difftap: pass}}

cleanupTests
