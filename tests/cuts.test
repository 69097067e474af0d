# ----------------------------------------------------------------------
# cuts.test   Contact and via sizes of scripts/cuts.tcl
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set tclsh [info nameofexecutable]

proc cuts {args} {
    lassign [helpers::run $::tclsh scripts/cuts.tcl {*}$args] code output
    return [list $code [helpers::lines $output "cuts:"]]
}

proc case {name} {
    return tests/cases/cuts/$name.mag
}

# The script on a kit tree of its own under tests/cases/cuts.
proc cuts_on {kit args} {
    set root [file join $helpers::root tests cases cuts $kit]
    lassign [helpers::run env PDK_ROOT=$root $::tclsh scripts/cuts.tcl {*}$args] code output
    return [list $code [helpers::lines $output "cuts:"]]
}

# ----------------------------------------------------------------------
# Rules read from the kit
# ----------------------------------------------------------------------

# Least side is 2 x border + cut: Cont 2 x 0 + 160 = 160 nm from
# squares-grid 0 160 180, Via1 2 x 5 + 190 = 200 nm from squares-grid
# 5 190 220.
test cuts-rules {the small-array rules give Cont 0.16 and Via1 0.20} -body {
    lassign [cuts --rules] code lines
    set found {}
    foreach type {ptapdiffcont ndiffc polycont via1} {
        foreach line $lines {
            if {[regexp "^cuts: rule $type +(\\S+) +(squares-grid \[0-9 \]+?) +least (\\S+)" \
                    $line -> layer rule least]} {
                lappend found $type $layer $rule $least
            }
        }
    }
    list $code $found
} -result {0 {ptapdiffcont CONT {squares-grid 0 160 180} 0.160 ndiffc CONT {squares-grid 0 160 180} 0.160 polycont CONT {squares-grid 0 160 180} 0.160 via1 VIA1 {squares-grid 5 190 220} 0.200}}

test cuts-rules-as-drawn {a contact written without squares has no least side} -body {
    lassign [cuts --rules] code lines
    list $code [lsearch -inline -regexp $lines {^cuts: rule schottkycont }]
} -match glob -result {0 {cuts: rule schottkycont * CONT * no squares rule}}

# ----------------------------------------------------------------------
# Committed cells
# ----------------------------------------------------------------------

test cuts-cells {every committed cell passes} -body {
    set cells [lsort [glob -directory $helpers::root cells/*/*.mag]]
    lassign [cuts {*}$cells] code lines
    list $code [llength $lines] \
        [regexp "^cuts: [llength $cells] cells, \[1-9\]\[0-9\]* contacts, 0 faults$" [lindex $lines end]]
} -result {0 1 1}

# ----------------------------------------------------------------------
# Via1 and Cont at their limits
# ----------------------------------------------------------------------

test cuts-via1-under {a 0.19 Via1 fails} -body {
    cuts [case VIA1_UNDER]
} -result {1 {{cuts: VIA1_UNDER: via1 0.000 0.000 0.190 0.190 um is 0.190 x 0.190, least side 0.200} {cuts: 1 cells, 1 contacts, 1 faults}}}

test cuts-via1-step {a Via1 one grid step under 0.20 fails} -body {
    cuts [case VIA1_STEP]
} -result {1 {{cuts: VIA1_STEP: via1 0.000 0.000 0.195 0.195 um is 0.195 x 0.195, least side 0.200} {cuts: 1 cells, 1 contacts, 1 faults}}}

test cuts-via1-at {a 0.20 Via1 passes} -body {
    cuts [case VIA1_AT]
} -result {0 {{cuts: 1 cells, 1 contacts, 0 faults}}}

test cuts-via1-narrow-x {a Via1 short in x only fails} -body {
    cuts [case VIA1_NARROW_X]
} -result {1 {{cuts: VIA1_NARROW_X: via1 0.000 0.000 0.195 0.400 um is 0.195 x 0.400, least side 0.200} {cuts: 1 cells, 1 contacts, 1 faults}}}

test cuts-via1-narrow-y {a Via1 short in y only fails} -body {
    cuts [case VIA1_NARROW_Y]
} -result {1 {{cuts: VIA1_NARROW_Y: via1 0.000 0.000 0.400 0.195 um is 0.400 x 0.195, least side 0.200} {cuts: 1 cells, 1 contacts, 1 faults}}}

test cuts-cont-under {a 0.155 ptap contact fails} -body {
    cuts [case CONT_UNDER]
} -result {1 {{cuts: CONT_UNDER: ptapdiffcont 0.070 0.070 0.225 0.225 um is 0.155 x 0.155, least side 0.160} {cuts: 1 cells, 1 contacts, 1 faults}}}

test cuts-cont-at {a 0.16 ptap contact passes} -body {
    cuts [case CONT_AT]
} -result {0 {{cuts: 1 cells, 1 contacts, 0 faults}}}

# Without a magscale line the file is in lambda units, 10 nm here.
test cuts-lambda-under {a 0.19 Via1 in a file without magscale fails} -body {
    cuts [case VIA1_UNDER_10NM]
} -result {1 {{cuts: VIA1_UNDER_10NM: via1 0.000 0.000 0.190 0.190 um is 0.190 x 0.190, least side 0.200} {cuts: 1 cells, 1 contacts, 1 faults}}}

test cuts-lambda-at {a 0.20 Via1 in a file without magscale passes} -body {
    cuts [case VIA1_AT_10NM]
} -result {0 {{cuts: 1 cells, 1 contacts, 0 faults}}}

# ----------------------------------------------------------------------
# Several faults
# ----------------------------------------------------------------------

test cuts-two-small-first {0.18 then 0.19 Via1: both are reported} -body {
    cuts [case TWO_UNDER_AB]
} -result {1 {{cuts: TWO_UNDER_AB: via1 0.000 0.000 0.180 0.180 um is 0.180 x 0.180, least side 0.200} {cuts: TWO_UNDER_AB: via1 0.500 0.000 0.690 0.190 um is 0.190 x 0.190, least side 0.200} {cuts: 1 cells, 2 contacts, 2 faults}}}

test cuts-two-large-first {0.19 then 0.18 Via1: both are reported} -body {
    cuts [case TWO_UNDER_BA]
} -result {1 {{cuts: TWO_UNDER_BA: via1 0.000 0.000 0.190 0.190 um is 0.190 x 0.190, least side 0.200} {cuts: TWO_UNDER_BA: via1 0.500 0.000 0.680 0.180 um is 0.180 x 0.180, least side 0.200} {cuts: 1 cells, 2 contacts, 2 faults}}}

test cuts-two-cells {a failing cell after a passing one fails the run} -body {
    cuts [case VIA1_AT] [case VIA1_UNDER]
} -result {1 {{cuts: VIA1_UNDER: via1 0.000 0.000 0.190 0.190 um is 0.190 x 0.190, least side 0.200} {cuts: 2 cells, 2 contacts, 1 faults}}}

# ----------------------------------------------------------------------
# Areas of several rectangles
# ----------------------------------------------------------------------

test cuts-split-y {a 0.20 Via1 saved as two tiles one above the other passes} -body {
    cuts [case VIA1_SPLIT]
} -result {0 {{cuts: 1 cells, 1 contacts, 0 faults}}}

test cuts-split-x {a 0.20 Via1 saved as two tiles side by side passes} -body {
    cuts [case VIA1_SPLIT_X]
} -result {0 {{cuts: 1 cells, 1 contacts, 0 faults}}}

test cuts-pinwheel {a 0.20 Via1 of five tiles, no two sharing a full edge, passes} -body {
    cuts [case VIA1_PINWHEEL]
} -result {0 {{cuts: 1 cells, 1 contacts, 0 faults}}}

test cuts-stub {a 0.20 Via1 with a narrow stub is not a rectangle and fails} -body {
    cuts [case VIA1_STUB]
} -result {1 {{cuts: VIA1_STUB: via1 0.000 0.000 0.200 0.300 um is not a rectangle, so Magic may write no cut in it} {cuts: 1 cells, 1 contacts, 1 faults}}}

test cuts-offset {two 0.20 Via1 squares touching off line fail as one area} -body {
    cuts [case VIA1_OFFSET]
} -result {1 {{cuts: VIA1_OFFSET: via1 0.000 0.000 0.400 0.300 um is not a rectangle, so Magic may write no cut in it} {cuts: 1 cells, 1 contacts, 1 faults}}}

test cuts-mixed {touching contacts of two types on one cut layer form one area} -body {
    cuts [case CONT_MIXED]
} -result {1 {{cuts: CONT_MIXED: ndiffc+pdiffc 0.000 0.000 0.320 0.210 um is not a rectangle, so Magic may write no cut in it} {cuts: 1 cells, 1 contacts, 1 faults}}}

test cuts-as-drawn {a 0.10 Schottky contact, written as drawn, passes} -body {
    cuts [case AS_IS]
} -result {0 {{cuts: 1 cells, 1 contacts, 0 faults}}}

# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

test cuts-missing {a missing layout fails} -body {
    cuts [case ABSENT]
} -result {2 {{cuts: tests/cases/cuts/ABSENT.mag: no such file}}}

test cuts-garbled {a damaged rect line fails} -body {
    cuts [case VIA1_AT] [case GARBLED]
} -result {2 {{cuts: tests/cases/cuts/GARBLED.mag:6: unreadable line 'rect 0 0 40'}}}

test cuts-no-header {a layout without a tech line fails} -body {
    cuts [case NOHEADER]
} -result {2 {{cuts: tests/cases/cuts/NOHEADER.mag: line 2 is not a 'tech' line}}}

test cuts-nokit {a layout of another kit fails} -body {
    cuts [case NOKIT]
} -result {2 {{cuts: tests/cases/cuts/NOKIT.mag: drawn for kit 'nokit', not ihp-sg13g2}}}

test cuts-unknown-type {a section of no type of the kit fails} -body {
    cuts [case UNKNOWN_TYPE]
} -result {2 {{cuts: tests/cases/cuts/UNKNOWN_TYPE.mag:5: unknown layer 'via9'}}}

test cuts-no-cut-layer {a contact that no cut layer writes fails} -body {
    cuts_on pdk [case BARE]
} -result {2 {{cuts: tests/cases/cuts/BARE.mag: contact type barecont is written by no cut layer of cifoutput style gdsii}}}

test cuts-small-kit {the small kit tree reads its include and still measures Via1} -body {
    cuts_on pdk [case VIA1_UNDER]
} -result {1 {{cuts: VIA1_UNDER: via1 0.000 0.000 0.190 0.190 um is 0.190 x 0.190, least side 0.200} {cuts: 1 cells, 1 contacts, 1 faults}}}

test cuts-no-tech {a kit tree without the tech file fails} -body {
    cuts_on nokit [case VIA1_AT]
} -match glob -result {2 {{cuts: */tests/cases/cuts/nokit/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech: no such file}}}

test cuts-bad-rule {a squares-grid line of two values fails} -body {
    cuts_on badrule [case VIA1_AT]
} -match glob -result {2 {{cuts: */tests/cases/cuts/badrule/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech:26: unparsed squares-grid line 'squares-grid 5 190'}}}

test cuts-no-argument {the script needs a layout} -body {
    cuts
} -result {2 {{cuts: usage: tclsh scripts/cuts.tcl --rules | MAG...}}}

cleanupTests
