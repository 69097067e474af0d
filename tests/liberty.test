# ----------------------------------------------------------------------
# liberty.test   Arc coverage of the Liberty files and their writer
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $helpers::root char liberty.tcl]
source [file join $helpers::root scripts verilog_delays.tcl]

namespace eval coverage {
    variable libraries {lib/ipdex_tt_vbn0.lib lib/ipdex_ss_vbn0.lib}
    variable scratch   [file join $helpers::scratch liberty]

    # Both rails of a pair are never high together.
    variable legal {
        D4XOR2    {!(A_H & A_L) & !(B_H & B_L)}
        DRXOR2_CK {!(A_H & A_L) & !(B_H & B_L)}
    }

    # Inputs whose falling edge returns an output to null, and which
    # therefore need fall tables as well as rise tables.
    variable returns {
        INVBB_1   {A}
        INVBB_4   {A}
        D4XOR2    {B_H B_L}
        DRXOR2_CK {CK}
    }
}

# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

# The timing groups of every output pin of every cell, as a dict
# CELL -> list of {output related when tables}, and each output's
# function, from the Liberty reader of scripts/verilog_delays.tcl.
proc coverage::read {path} {
    set library   [verilog_delays::read_liberty $path]
    set groups    [dict create]
    set functions [dict create]
    foreach cell [verilog_delays::children $library group cell] {
        set name [lindex [dict get $cell arguments] 0]
        dict set groups $name {}
        foreach pin [verilog_delays::children $cell group pin] {
            set output [lindex [dict get $pin arguments] 0]
            dict set pin where "$path: $name $output"
            set function [verilog_delays::attribute $pin function]
            if {$function eq ""} {
                continue
            }
            dict set functions $name $output $function
            foreach timing [verilog_delays::children $pin group timing] {
                dict set timing where "$path: $name $output timing"
                set tables {}
                foreach table {cell_rise cell_fall} {
                    if {[verilog_delays::children $timing group $table] ne ""} {
                        lappend tables $table
                    }
                }
                dict lappend groups $name [dict create output $output \
                    related [verilog_delays::attribute $timing related_pin] \
                    when [verilog_delays::attribute $timing when] tables $tables]
            }
        }
    }
    return [list $groups $functions]
}

# A Liberty expression as a Tcl expression over the given levels.
proc coverage::evaluate {expression levels} {
    set text [string map {& " && " | " || "} $expression]
    foreach {name level} $levels {
        set text [regsub -all "\\m$name\\M" $text $level]
    }
    if {[regexp {[A-Za-z_]} $text]} {
        error "unbound name in '$expression' -> '$text'"
    }
    return [expr $text]
}

proc coverage::assignments {names} {
    set found {{}}
    foreach name $names {
        set next {}
        foreach partial $found {
            lappend next [concat $partial [list $name 0]] [concat $partial [list $name 1]]
        }
        set found $next
    }
    return $found
}

# Faults of one cell: an input of an output's function with no arc to
# it, a condition under which the related pin does not switch the
# output in some legal state, and a returning input without both edges.
proc coverage::faults {cell groups functions} {
    variable legal
    variable returns
    set faults {}
    dict for {output function} [dict get $functions $cell] {
        set support [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z_0-9]*} $function]]
        set support [lsearch -all -inline -not -regexp $support {^[01]$}]
        set related {}
        foreach group [dict get $groups $cell] {
            if {[dict get $group output] eq $output} {
                lappend related [dict get $group related]
            }
        }
        foreach input $support {
            if {$input ni $related} {
                lappend faults "$cell: no arc from $input to $output"
            }
        }
    }
    foreach group [dict get $groups $cell] {
        set output   [dict get $group output]
        set function [dict get $functions $cell $output]
        set pin      [dict get $group related]
        set when     [dict get $group when]
        set inputs   [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z_0-9]*} $function]]
        set others   [lsearch -all -inline -not -exact $inputs $pin]
        set rule     [expr {[dict exists $legal $cell] ? [dict get $legal $cell] : "1"}]
        set shown 0
        foreach levels [assignments $others] {
            if {$when ne "" && ![evaluate $when $levels]} {
                continue
            }
            set low  [concat $levels [list $pin 0]]
            set high [concat $levels [list $pin 1]]
            if {![evaluate $rule $low] || ![evaluate $rule $high]} {
                continue
            }
            set shown 1
            if {[evaluate $function $low] == [evaluate $function $high]} {
                lappend faults "$cell: $pin does not switch $output when $when ($levels)"
            }
        }
        if {!$shown} {
            lappend faults "$cell: no legal state meets '$when' for $pin to $output"
        }
        set need [expr {[dict exists $returns $cell] && $pin in [dict get $returns $cell]
            ? {cell_fall cell_rise} : {cell_rise}}]
        if {[lsort [dict get $group tables]] ne $need} {
            lappend faults "$cell: $pin to $output when '$when' has [dict get $group tables], expected $need"
        }
    }
    return $faults
}

proc coverage::check {path} {
    lassign [read $path] groups functions
    set faults {}
    foreach cell [dict keys $functions] {
        lappend faults {*}[faults $cell $groups $functions]
    }
    return $faults
}

# ----------------------------------------------------------------------
# Committed libraries
# ----------------------------------------------------------------------

test liberty-coverage-tt {every arc of the tt library is present and sensitised} -body {
    coverage::check [file join $helpers::root lib ipdex_tt_vbn0.lib]
} -result {}

test liberty-coverage-ss {every arc of the ss library is present and sensitised} -body {
    coverage::check [file join $helpers::root lib ipdex_ss_vbn0.lib]
} -result {}

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

test liberty-wrong-when {a condition that holds the output still is found} -body {
    coverage::check [file join $helpers::root tests cases liberty wrong_when.lib]
} -result {{D4XOR2: A_H does not switch Y_H when B_H (A_L 0 B_H 1 B_L 0)}}

test liberty-missing-arc {an input with no arc to an output is found} -body {
    coverage::check [file join $helpers::root tests cases liberty missing_arc.lib]
} -result {{D4XOR2: no arc from A_L to Y_H}}

test liberty-missing-return {a returning input with a rise table only is found} -body {
    coverage::check [file join $helpers::root tests cases liberty missing_return.lib]
} -result {{D4XOR2: B_H to Y_H when 'A_L' has cell_rise, expected cell_fall cell_rise}}

# ----------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------

proc coverage::copy_results {corner} {
    variable scratch
    set target [file join $scratch char]
    file delete -force $target
    file mkdir [file join $target $corner]
    foreach cell {INVBB_1 INVBB_4 TIEBB DRXOR2_CK D4XOR2} {
        file copy [file join $helpers::root build char $corner $cell] [file join $target $corner $cell]
    }
    return $target
}

test liberty-writer-rebuilds {the writer gives the committed tt library from the results} -body {
    set liberty::folder [file join $helpers::root build char]
    set text [liberty::library tt_vbn0]
    expr {$text eq [helpers::read_file [file join $helpers::root lib ipdex_tt_vbn0.lib]]}
} -result 1

test liberty-writer-missing {a missing arc result fails} -body {
    set liberty::folder [coverage::copy_results tt_vbn0]
    file delete [file join $liberty::folder tt_vbn0 D4XOR2 B_L.Y_L.fall result.tcl]
    liberty::library tt_vbn0
} -returnCodes error -match glob -result {liberty: no result for D4XOR2 B_L.Y_L.fall at tt_vbn0 *}

test liberty-writer-garbled {a garbled arc result fails} -body {
    set liberty::folder [coverage::copy_results tt_vbn0]
    set handle [open [file join $liberty::folder tt_vbn0 INVBB_1 A.Y.rise result.tcl] w]
    puts $handle "cell INVBB_1 arc \{A.Y.rise"
    close $handle
    liberty::library tt_vbn0
} -returnCodes error -match glob -result {liberty: * is not the result of INVBB_1 A.Y.rise}

set liberty::folder [file join $helpers::root build char]
file delete -force $coverage::scratch
cleanupTests
