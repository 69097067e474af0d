# ----------------------------------------------------------------------
# edges.test   pSD and NWell edge measurement of scripts/edges.py
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc case {name} {
    return [helpers::gds tests/cases/edges/$name.txt]
}

# The template draws both edges at 2.40 um.
test edges-good {template edges pass and read 2.400} -body {
    lassign [helpers::edges [case good]] code lines
    set table [lindex [helpers::run $helpers::python scripts/edges.py [case good]] 1]
    list $code [regexp {GOOD\s+2\.400\s+2\.400\s+2\.400\s+2\.400} $table]
} -result {0 1}

test edges-psd-right {pSD one unit past the tolerance at the right side fails} -body {
    helpers::edges [case psd_right_past]
} -result {1 {{edges: PSD_RIGHT_PAST: pSD lower edge at the right side is 2.403, expected 2.400} {edges: 1 cells measured, 1 faults}}}

test edges-psd-left {pSD one unit past the tolerance at the left side fails} -body {
    helpers::edges [case psd_left_past]
} -result {1 {{edges: PSD_LEFT_PAST: pSD lower edge at the left side is 2.403, expected 2.400} {edges: 1 cells measured, 1 faults}}}

test edges-at-tolerance {NWell at the tolerance passes} -body {
    helpers::edges [case nwell_at_tolerance]
} -result {0 {{edges: 1 cells measured, 0 faults}}}

test edges-low {NWell one unit below the tolerance fails on both sides} -body {
    lindex [helpers::edges [case nwell_low_past]] 0
} -result 1

test edges-no-psd {a cell without pSD fails} -body {
    helpers::edges [case no_psd]
} -result {1 {{edges: NO_PSD: no pSD at the left side around y = 3.60} {edges: NO_PSD: no pSD at the right side around y = 3.60} {edges: 1 cells measured, 2 faults}}}

test edges-no-boundary {a cell without prBoundary fails} -body {
    set gds [case no_boundary]
    helpers::edges $gds
} -match glob -result {1 {{edges: *no_boundary.gds: no prBoundary (189/4)} {edges: 0 cells measured, 1 faults}}}

test edges-endcap {an end cap's bar is expected only when it is named} -body {
    set gds [case endcap]
    list [lindex [helpers::edges --endcap ENDCAP $gds] 0] [lindex [helpers::edges $gds] 0]
} -result {0 1}

test edges-garbled {a truncated GDS fails} -body {
    set gds [case good]
    set handle [open $gds rb]
    set data [read $handle]
    close $handle
    set garbled [file join $helpers::scratch garbled.gds]
    set handle [open $garbled wb]
    puts -nonewline $handle [string range $data 0 [expr {[string length $data] / 2}]]
    close $handle
    lindex [helpers::edges $garbled] 0
} -result 1

test edges-missing {a missing GDS fails} -body {
    lindex [helpers::edges build/tests/ABSENT.gds] 0
} -result 1

cleanupTests
