# ----------------------------------------------------------------------
# views.test   Refusals and output of scripts/views.tcl
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set out build/tests/views

test views-good {a template cell gives GDS and LEF} -body {
    file delete -force $out
    lassign [helpers::views cells/FILLBB/FILLBB.mag $out] code lines
    list $code [file isfile $out/gds/FILLBB.gds] [file isfile $out/lef/FILLBB.lef]
} -result {0 1 1}

test views-missing {a missing layout is refused} -body {
    helpers::views tests/cases/views/ABSENT.mag $out
} -result {1 {{views: tests/cases/views/ABSENT.mag: no such file}}}

test views-garbled {a damaged rect line is refused} -body {
    helpers::views tests/cases/views/GARBLED.mag $out
} -result {1 {{views: tests/cases/views/GARBLED.mag:16: unreadable line 'rect 0 -22 48'}}}

test views-nokit {a layout of another kit is refused} -body {
    helpers::views tests/cases/views/NOKIT.mag $out
} -result {1 {{views: tests/cases/views/NOKIT.mag: drawn for kit 'nokit', not ihp-sg13g2}}}

test views-missing-label {a schematic port without a port label is refused} -body {
    helpers::views tests/cases/views/NOLABEL.mag $out
} -result {1 {{views: tests/cases/views/NOLABEL.mag: no port label for VBN (index 3)}}}

test views-renumbered {a port numbered out of the schematic's order is refused} -body {
    helpers::views tests/cases/views/RENUMBERED.mag $out
} -result {1 {{views: tests/cases/views/RENUMBERED.mag: no port label for VSS (index 2)}}}

test views-unknown-layer {a section of no Magic layer is refused} -body {
    helpers::views tests/cases/views/UNKNOWN_LAYER.mag $out
} -result {1 {{views: tests/cases/views/UNKNOWN_LAYER.mag:17: unknown layer 'bogus'}}}

test views-double-port {two labels on one port number are refused} -body {
    helpers::views tests/cases/views/DOUBLE_PORT.mag $out
} -result {1 {{views: tests/cases/views/DOUBLE_PORT.mag:25: port 2 is both VSS and VBN}}}

test views-no-hint {a layout without its pSD hint is refused} -body {
    helpers::views tests/cases/views/NOHINT.mag $out
} -result {1 {{views: tests/cases/views/NOHINT.mag: property MASKHINTS_PSD is missing}}}

test views-no-variables {the script needs its two variables} -body {
    lassign [helpers::run {*}$helpers::magic scripts/views.tcl] code output
    list $code [helpers::lines $output "views:"]
} -result {1 {{views: set MAG (the .mag file and the output folder)}}}

cleanupTests
