# ----------------------------------------------------------------------------
# pelgrom.tcl    Threshold mismatch of kit transistors from the models
# ----------------------------------------------------------------------------

namespace eval ::ossamux::pelgrom {
    namespace export coefficient sigma_vth pair_sigma

    variable kit          sky130A
    variable models       {libs.tech combined continuous}
    variable global_file  models_global.spice
    variable fet_file     models_fet.spice

    # Monte Carlo switches for mismatch alone
    variable switches {
        mc_mm_switch     1.0
        mismatch_factor  1.0
    }

    # functions that mean the same in SPICE and in expr
    variable functions {sqrt abs exp pow min max}

    # relative error allowed in the linearity check
    variable tolerance  1e-12

    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable token_pattern  {[0-9.]+(?:[eE][-+]?[0-9]+)?[A-Za-z0-9_.]*|[A-Za-z_][A-Za-z0-9_]*|\*\*|\S}
    variable pair_pattern   {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+)}
}

# ----------------------------------------------------------------------------
# Model files
# ----------------------------------------------------------------------------

proc ::ossamux::pelgrom::Folder {folder} {
    variable kit
    variable models
    if {$folder ne ""} {
        return $folder
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) $kit {*}$models]
}

proc ::ossamux::pelgrom::Read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error "model file $path cannot be read"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Statements, each a list of its lines as line number and text, with the
# comments dropped. A comment line may sit between a statement and its
# continuation, as in the kit, so a continuation joins the last statement.
proc ::ossamux::pelgrom::Statements {text path {first 1}} {
    set statements {}
    set number [expr {$first - 1}]
    foreach line [split $text \n] {
        incr number
        set semicolon [string first ";" $line]
        if {$semicolon >= 0} {
            set line [string range $line 0 [expr {$semicolon - 1}]]
        }
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $statements] == 0} {
                return -code error "$path:$number: continuation with no statement before it"
            }
            set last [lindex $statements end]
            lappend last [list $number [string range $line 1 end]]
            lset statements end $last
            continue
        }
        lappend statements [list [list $number $line]]
    }
    return $statements
}

# Name, value and line number of each assignment in a statement, braces
# and quotes taken off the values. With strict set, other text is an error.
proc ::ossamux::pelgrom::Assignments {statement path strict} {
    variable pair_pattern
    set found {}
    set first 1
    foreach line $statement {
        lassign $line number text
        if {$first} {
            regsub -nocase {^\.param\M} $text {} text
            set first 0
        }
        foreach {whole name value} [regexp -all -inline $pair_pattern $text] {
            if {[string index $value 0] in {\{ '}} {
                set value [string range $value 1 end-1]
            }
            lappend found [string tolower $name] [string trim $value] $number
        }
        if {$strict} {
            regsub -all $pair_pattern $text {} rest
            if {[string trim $rest] ne ""} {
                return -code error "$path:$number: cannot read '[string trim $rest]'"
            }
        }
    }
    return $found
}

# Keyword of a statement, lower case
proc ::ossamux::pelgrom::Keyword {statement} {
    regexp {^\S+} [lindex $statement 0 1] keyword
    return [string tolower $keyword]
}

# Definitions of every .param name of models_global.spice, by lower-case
# name, as a list of line number and value
proc ::ossamux::pelgrom::Globals {path} {
    set globals [dict create]
    foreach statement [Statements [Read $path] $path] {
        if {[Keyword $statement] ne ".param"} {
            continue
        }
        foreach {name value number} [Assignments $statement $path 1] {
            dict lappend globals $name [list $number $value]
        }
    }
    return $globals
}

proc ::ossamux::pelgrom::Constant {globals path name} {
    variable number_pattern
    set key [string tolower $name]
    if {![dict exists $globals $key]} {
        return -code error "$path defines no $name"
    }
    set definitions [dict get $globals $key]
    if {[llength $definitions] > 1} {
        set lines {}
        foreach definition $definitions {
            lappend lines [lindex $definition 0]
        }
        return -code error "$path defines $name [llength $definitions] times, on lines [join $lines {, }]"
    }
    lassign [lindex $definitions 0] number value
    if {![regexp $number_pattern $value]} {
        return -code error "$path:$number: $name = '$value' is not a number"
    }
    return [scan $value %f]
}

# Parameters and delvto of one subckt of models_fet.spice
proc ::ossamux::pelgrom::Subckt {path device} {
    set text [Read $path]
    set starts [regexp -all -inline -indices -nocase -line \
        "^\\.subckt\\s+${device}(?=\\s|$)" $text]
    if {[llength $starts] == 0} {
        return -code error "$path holds no subckt $device"
    }
    if {[llength $starts] > 1} {
        return -code error "$path holds subckt $device [llength $starts] times"
    }
    set start [lindex $starts 0 0]
    set first [expr {[regexp -all \n [string range $text 0 $start]] + 1}]
    if {![regexp -indices -nocase -line -start $start {^\.ends\M} $text ends]} {
        return -code error "$path:$first: subckt $device has no .ends"
    }
    set body [string range $text $start [expr {[lindex $ends 0] - 1}]]

    set locals [dict create]
    set delvto {}
    foreach statement [Statements $body $path $first] {
        set keyword [Keyword $statement]
        if {$keyword eq ".subckt"} {
            set found [Assignments $statement $path 0]
        } elseif {$keyword eq ".param"} {
            set found [Assignments $statement $path 1]
        } elseif {[string index $keyword 0] ne "."} {
            foreach {name value number} [Assignments $statement $path 0] {
                if {$name eq "delvto"} {
                    lappend delvto [list $number $value]
                }
            }
            continue
        } else {
            continue
        }
        foreach {name value number} $found {
            dict lappend locals $name [list $number $value]
        }
    }

    if {[llength $delvto] == 0} {
        return -code error "$path: subckt $device has no delvto"
    }
    if {[llength $delvto] > 1} {
        return -code error "$path: subckt $device gives delvto [llength $delvto] times"
    }
    return [list $locals [lindex $delvto 0 1]]
}

# ----------------------------------------------------------------------------
# Expression
# ----------------------------------------------------------------------------

# Index of the parenthesis that closes the one at index open
proc ::ossamux::pelgrom::Closing {tokens open where} {
    set depth 0
    for {set index $open} {$index < [llength $tokens]} {incr index} {
        switch -- [lindex $tokens $index] {
            ( { incr depth }
            ) {
                incr depth -1
                if {$depth == 0} {
                    return $index
                }
            }
        }
    }
    return -code error "$where: unbalanced parentheses"
}

# Arguments of a call, split at the commas outside any inner parentheses
proc ::ossamux::pelgrom::Arguments {tokens} {
    set arguments {}
    set current {}
    set depth 0
    foreach token $tokens {
        if {$token eq "," && $depth == 0} {
            lappend arguments $current
            set current {}
            continue
        }
        if {$token eq "("} {
            incr depth
        } elseif {$token eq ")"} {
            incr depth -1
        }
        lappend current $token
    }
    lappend arguments $current
    return $arguments
}

# Tokens of a SPICE expression turned into a Tcl expression in z, the
# AGAUSS draw. Returns the expression and the number of AGAUSS calls.
proc ::ossamux::pelgrom::Translate {tokens context} {
    variable number_pattern
    variable functions
    variable switches
    set where [dict get $context where]
    set output {}
    set draws 0
    set count [llength $tokens]

    for {set index 0} {$index < $count} {incr index} {
        set token [lindex $tokens $index]

        # numbers
        if {[string match {[0-9.]*} $token]} {
            if {![regexp $number_pattern $token]} {
                return -code error "$where: cannot read the number '$token'"
            }
            append output [format %.17e [scan $token %f]]
            continue
        }

        # operators
        if {$token in {+ - * / ** ( ) ,}} {
            append output " $token "
            continue
        }
        if {![regexp {^[A-Za-z_]} $token]} {
            return -code error "$where: cannot read '$token'"
        }

        # function calls
        set name [string tolower $token]
        if {[lindex $tokens $index+1] eq "("} {
            set open [expr {$index + 1}]
            set close [Closing $tokens $open $where]
            set inner [lrange $tokens $open+1 $close-1]
            set index $close
            if {$name eq "agauss"} {
                set arguments [Arguments $inner]
                if {[llength $arguments] != 3} {
                    return -code error "$where: AGAUSS takes 3 arguments, not [llength $arguments]"
                }
                set parts {}
                foreach argument $arguments {
                    lassign [Translate $argument $context] text inner_draws
                    if {$inner_draws > 0} {
                        return -code error "$where: AGAUSS inside the arguments of AGAUSS"
                    }
                    lappend parts $text
                }
                # AGAUSS(mean, deviation, sigmas) draws mean + deviation * z / sigmas,
                # as in ngspice; the kit's AGAUSS(0,1.0,1) is z itself.
                lassign $parts mean deviation sigmas
                append output "(($mean) + ($deviation) * \$z / ($sigmas))"
                incr draws
            } elseif {$name in $functions} {
                lassign [Translate $inner $context] text inner_draws
                append output "$name\($text\)"
                incr draws $inner_draws
            } else {
                return -code error "$where: unknown function '$token'"
            }
            continue
        }

        # sizes and switches
        if {[dict exists $context sizes $name]} {
            append output "([dict get $context sizes $name])"
            continue
        }
        if {[dict exists $switches $name]} {
            append output "([dict get $switches $name])"
            continue
        }

        # subckt parameters, matching constants
        if {[dict exists $context locals $name]} {
            if {$name in [dict get $context stack]} {
                return -code error "$where: parameter '$token' refers to itself"
            }
            set definitions [dict get $context locals $name]
            if {[llength $definitions] > 1} {
                return -code error "$where: parameter '$token' is defined [llength $definitions] times in the subckt"
            }
            set value [lindex $definitions 0 1]
            set inner_context $context
            dict lappend inner_context stack $name
            dict set inner_context where "$where, $token"
            lassign [Translate [Tokens $value] $inner_context] text inner_draws
            append output "($text)"
            incr draws $inner_draws
            continue
        }
        if {[string match swx_* $name]} {
            return -code error "$where: '$token' is not defined in the subckt"
        }
        if {[string match sw_mm_* $name]} {
            set value [Constant [dict get $context globals] [dict get $context global_path] $token]
            append output "([format %.17e $value])"
            continue
        }

        # Corner and process terms are zero: only the mismatch draw is wanted.
        append output "(0.0)"
    }
    return [list $output $draws]
}

proc ::ossamux::pelgrom::Tokens {text} {
    variable token_pattern
    return [regexp -all -inline $token_pattern $text]
}

# The expression holds checked tokens only, so it goes to expr unbraced.
proc ::ossamux::pelgrom::Evaluate {expression z where} {
    if {[catch {expr $expression} value]} {
        return -code error "$where cannot be evaluated at z = $z: $value"
    }
    if {!(abs($value) < Inf)} {
        return -code error "$where is not finite at z = $z"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Argument checks
# ----------------------------------------------------------------------------

proc ::ossamux::pelgrom::Device {device} {
    if {![regexp {^[A-Za-z0-9_]+$} $device]} {
        return -code error "'$device' is not a device name"
    }
}

proc ::ossamux::pelgrom::Size {name value} {
    if {![string is double -strict $value]} {
        return -code error "$name = '$value' is not a positive number"
    }
    set number [scan $value %f]
    if {$number eq "" || !($number > 0 && $number < Inf)} {
        return -code error "$name = '$value' is not a positive number"
    }
    return $number
}

# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

# Matching constant of a device, in V um
proc ::ossamux::pelgrom::coefficient {device {folder ""}} {
    variable global_file
    Device $device
    set path [file join [Folder $folder] $global_file]
    return [Constant [Globals $path] $path sw_mm_vth0_$device]
}

# Standard deviation of delvto under mismatch alone, in V
proc ::ossamux::pelgrom::sigma_vth {device w l {mult 1} {folder ""}} {
    variable global_file
    variable fet_file
    variable tolerance
    Device $device
    set sizes [dict create w [Size w $w] l [Size l $l] mult [Size mult $mult]]
    set folder [Folder $folder]
    set fet_path [file join $folder $fet_file]
    set global_path [file join $folder $global_file]

    set where "delvto of $device"
    lassign [Subckt $fet_path $device] locals delvto
    set context [dict create \
        where       $where \
        sizes       $sizes \
        locals      $locals \
        stack       {} \
        globals     [Globals $global_path] \
        global_path $global_path]
    lassign [Translate [Tokens $delvto] $context] expression draws

    # A delvto with no draw has no mismatch; the caller fails on the zero.
    if {$draws == 0} {
        return 0
    }

    set base [Evaluate $expression 0 $where]
    set up [expr {[Evaluate $expression 1 $where] - $base}]
    set twice [expr {[Evaluate $expression 2 $where] - $base}]
    set down [expr {[Evaluate $expression -1 $where] - $base}]
    set scale [expr {max(abs($twice), 2.0 * abs($up))}]
    if {abs($twice - 2.0 * $up) > $tolerance * $scale
            || abs($down + $up) > $tolerance * $scale} {
        return -code error "$where is not linear in the AGAUSS draw: steps of\
            $down, $up, $twice at z = -1, 1, 2"
    }
    return [expr {abs($up)}]
}

# Standard deviation of the threshold difference of two like devices, in V
proc ::ossamux::pelgrom::pair_sigma {device w l {mult 1} {folder ""}} {
    return [expr {sqrt(2.0) * [sigma_vth $device $w $l $mult $folder]}]
}

package provide ossamux::pelgrom 0.1
