# ----------------------------------------------------------------------
# verilog_delays.test   Specify blocks of scripts/verilog_delays.tcl
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set cases tests/cases/verilog_delays
set out   build/tests/verilog_delays

namespace eval specify {}

# Copies of case models in a fresh folder of the test, since the script
# rewrites the models it is given.
proc specify::models {test args} {
    set folder [file join $::out $test]
    file delete -force $folder
    file mkdir $folder
    set copies {}
    foreach model $args {
        set copy [file join $folder [file tail $model]]
        file copy $model $copy
        lappend copies $copy
    }
    return $copies
}

proc specify::delays {args} {
    lassign [helpers::run tclsh scripts/verilog_delays.tcl {*}$args] code output
    return [list $code [helpers::lines $output "verilog_delays:"]]
}

proc specify::text {path} {
    set handle [open $path r]
    fconfigure $handle -translation binary
    set data [read $handle]
    close $handle
    return $data
}

# The specify line of one path, without its indent.
proc specify::path_line {model path} {
    foreach line [split [text $model] \n] {
        if {[string first $path $line] >= 0} {
            return [string trim $line]
        }
    }
    return ""
}

# ----------------------------------------------------------------------
# Generated blocks
# ----------------------------------------------------------------------

test verilog_delays-inverter {the inverter's model gets the expected block} -body {
    set model [specify::models inverter $cases/INV.v]
    lassign [specify::delays $cases/small.lib $model] code lines
    list $code $lines [expr {[specify::text $model] eq [specify::text $cases/INV.expected]}]
} -result {0 {{verilog_delays: build/tests/verilog_delays/inverter/INV.v: 1 path (written)}} 1}

test verilog_delays-dual-rail {the dual-rail cell's conditional paths give the expected block} -body {
    set model [specify::models dual-rail $cases/DRAND2_CK.v]
    lassign [specify::delays $cases/small.lib $model] code lines
    list $code $lines [expr {[specify::text $model] eq [specify::text $cases/DRAND2_CK.expected]}]
} -result {0 {{verilog_delays: build/tests/verilog_delays/dual-rail/DRAND2_CK.v: 6 paths (written)}} 1}

test verilog_delays-rerun {a second run leaves both models byte for byte} -body {
    set copies [specify::models rerun $cases/INV.v $cases/DRAND2_CK.v]
    specify::delays $cases/small.lib {*}$copies
    set before [lmap model $copies {specify::text $model}]
    lassign [specify::delays $cases/small.lib {*}$copies] code lines
    list $code $lines [expr {[lmap model $copies {specify::text $model}] eq $before}]
} -result {0 {{verilog_delays: build/tests/verilog_delays/rerun/INV.v: 1 path (unchanged)} {verilog_delays: build/tests/verilog_delays/rerun/DRAND2_CK.v: 6 paths (unchanged)}} 1}

test verilog_delays-stale {a block from another Liberty is replaced, not repeated} -body {
    set model [specify::models stale $cases/stale/INV.v]
    lassign [specify::delays $cases/small.lib $model] code lines
    list $code [expr {[specify::text $model] eq [specify::text $cases/INV.expected]}] \
        [regexp -all {\mendspecify\M} [specify::text $model]]
} -result {0 1 1}

test verilog_delays-rise-only {a group with only cell_rise writes 0 for the fall} -body {
    set model [specify::models rise-only $cases/DRAND2_CK.v]
    specify::delays $cases/small.lib $model
    specify::path_line $model "(A_H +=> Y_H)"
} -result {if (CK & B_H)  (A_H +=> Y_H) = (0.1420, 0.0000);}

test verilog_delays-fall-only {a group with only cell_fall writes 0 for the rise} -body {
    set model [specify::models fall-only $cases/DRAND2_CK.v]
    specify::delays $cases/small.lib $model
    specify::path_line $model "(A_L +=> Y_L)"
} -result {if (CK & !B_L) (A_L +=> Y_L) = (0.0000, 0.0990);}

# INV has rise 0.0613 under fall 0.0724; CK to Y_H has rise 0.1310 over
# fall 0.0870.
test verilog_delays-order {unequal rise and fall in both orders land rise first} -body {
    set copies [specify::models order $cases/INV.v $cases/DRAND2_CK.v]
    specify::delays $cases/small.lib {*}$copies
    list [specify::path_line [lindex $copies 0] "(A -=> Y)"] [specify::path_line [lindex $copies 1] "(CK +=> Y_H)"]
} -result {{(A -=> Y) = (0.0613, 0.0724);} {if (A_H & B_H) (CK +=> Y_H)  = (0.1310, 0.0870);}}

# The third row of INV's cell_rise in small.lib reads "0.03091, 0.046305,
# 0.0613, 0.077095, 0.09249"; its third entry is the one written.
test verilog_delays-centre {the rise written is the centre entry of the case's cell_rise} -body {
    set library [specify::text $cases/small.lib]
    set rise  [string first "cell_rise (delay_5x5)" $library]
    set start [string first "values (" $library $rise]
    set end   [string first ");" $library $start]
    set rows  [regexp -all -inline {"[^"]*"} [string range $library $start $end]]
    set entry [string trim [lindex [split [string trim [lindex $rows 2] \"] ,] 2]]
    set model [specify::models centre $cases/INV.v]
    specify::delays $cases/small.lib $model
    list [llength $rows] $entry [specify::path_line $model "(A -=> Y)"]
} -result {5 0.0613 {(A -=> Y) = (0.0613, 0.0724);}}

# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

test verilog_delays-usage {a run without models is refused} -body {
    specify::delays $cases/small.lib
} -result {1 {{verilog_delays: usage: tclsh scripts/verilog_delays.tcl LIBERTY VERILOG...}}}

test verilog_delays-missing {a missing Liberty is refused} -body {
    specify::delays $cases/ABSENT.lib [specify::models missing $cases/INV.v]
} -result {1 {{verilog_delays: tests/cases/verilog_delays/ABSENT.lib: no such file}}}

test verilog_delays-garbled {a Liberty cut off inside a table is refused} -body {
    specify::delays $cases/garbled.lib [specify::models garbled $cases/INV.v]
} -result {1 {{verilog_delays: tests/cases/verilog_delays/garbled.lib: the file ends where ')' is expected}}}

test verilog_delays-no-related-pin {a timing group without related_pin is refused} -body {
    specify::delays $cases/no_related_pin.lib [specify::models no-related-pin $cases/INV.v]
} -result {1 {{verilog_delays: tests/cases/verilog_delays/no_related_pin.lib: INV pin Y timing group 1: no related_pin}}}

test verilog_delays-no-table {a timing group with neither delay table is refused} -body {
    specify::delays $cases/no_table.lib [specify::models no-table $cases/INV.v]
} -result {1 {{verilog_delays: tests/cases/verilog_delays/no_table.lib: INV pin Y timing group 1: neither cell_rise nor cell_fall}}}

test verilog_delays-not-number {a table entry that is no number is refused} -body {
    specify::delays $cases/not_number.lib [specify::models not-number $cases/INV.v]
} -result {1 {{verilog_delays: tests/cases/verilog_delays/not_number.lib: INV pin Y timing group 1 cell_rise: '0.0613ns' is not a number}}}

test verilog_delays-four-rows {a table of four rows is refused} -body {
    specify::delays $cases/four_rows.lib [specify::models four-rows $cases/INV.v]
} -result {1 {{verilog_delays: tests/cases/verilog_delays/four_rows.lib: INV pin Y timing group 1 cell_rise: 4 rows, expected 5}}}

test verilog_delays-short-row {a table row of four entries is refused} -body {
    specify::delays $cases/short_row.lib [specify::models short-row $cases/INV.v]
} -result {1 {{verilog_delays: tests/cases/verilog_delays/short_row.lib: INV pin Y timing group 1 cell_fall: row "0.03646, 0.05463, 0.0724, 0.09097" holds 4 entries, expected 5}}}

test verilog_delays-picoseconds {a Liberty in ps is refused} -body {
    specify::delays $cases/picoseconds.lib [specify::models picoseconds $cases/INV.v]
} -result {1 {{verilog_delays: tests/cases/verilog_delays/picoseconds.lib: time_unit 1ps, expected 1ns}}}

test verilog_delays-timescale {a model timed in ps is refused} -body {
    specify::delays $cases/small.lib [specify::models timescale $cases/picoseconds/INV.v]
} -result {1 {{verilog_delays: build/tests/verilog_delays/timescale/INV.v: no `timescale 1ns line, and the delays are written in ns}}}

test verilog_delays-missing-cell {a model whose cell the Liberty lacks is refused} -body {
    specify::delays $cases/small.lib [specify::models missing-cell $cases/NAND2.v]
} -result {1 {{verilog_delays: tests/cases/verilog_delays/small.lib: no cell NAND2}}}

test verilog_delays-two-modules {a model file of two modules is refused} -body {
    specify::delays $cases/small.lib [specify::models two-modules $cases/two_modules/INV.v]
} -result {1 {{verilog_delays: build/tests/verilog_delays/two-modules/INV.v: 2 modules (INV, BUF), expected one}}}

test verilog_delays-no-module {a model file without a module is refused} -body {
    specify::delays $cases/small.lib [specify::models no-module $cases/no_module/INV.v]
} -result {1 {{verilog_delays: build/tests/verilog_delays/no-module/INV.v: no module}}}

test verilog_delays-other-name {a module named unlike its file is refused} -body {
    specify::delays $cases/small.lib [specify::models other-name $cases/other_name/INV.v]
} -result {1 {{verilog_delays: build/tests/verilog_delays/other-name/INV.v: module INVX, expected INV as the file is named}}}

test verilog_delays-open-block {a generated block without its end line is refused} -body {
    specify::delays $cases/small.lib [specify::models open-block $cases/open_block/INV.v]
} -result {1 {{verilog_delays: build/tests/verilog_delays/open-block/INV.v:14: generated block without its end line}}}

test verilog_delays-untouched {a refused model leaves the good one before it as it was} -body {
    set good [specify::models untouched $cases/INV.v]
    set bad  [file join $out untouched bad INV.v]
    file mkdir [file dirname $bad]
    file copy $cases/two_modules/INV.v $bad
    lassign [specify::delays $cases/small.lib $good $bad] code lines
    list $code [expr {[specify::text $good] eq [specify::text $cases/INV.v]}]
} -result {1 1}

# ----------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------

# With -gspecify Icarus takes the path delays: Y falls 0.0724 ns and
# rises 0.0613 ns after A, Y_H rises 0.1310 ns and falls 0.0870 ns
# after CK, to the 1 ps precision of the models.
test verilog_delays-icarus {the generated case models compile and delay as written} -body {
    set copies [specify::models icarus $cases/INV.v $cases/DRAND2_CK.v]
    specify::delays $cases/small.lib {*}$copies
    set program [file join $out icarus bench.vvp]
    lassign [helpers::run iverilog -g2012 -gspecify -o $program $cases/bench.v {*}$copies] \
        compiled messages
    lassign [helpers::run vvp -n $program] ran output
    list $compiled $messages $ran [helpers::lines $output "Y"]
} -result {0 {} 0 {{Y_H 0 0.0000} {Y 0 0.0720} {Y 1 1.0610} {Y 0 2.0720} {Y_H 1 3.1310} {Y_H 0 4.0870}}}

test verilog_delays-project {the project's timed models take the typical Liberty and compile} -body {
    set cells {INVBB_1 INVBB_4 DRXOR2_CK D4XOR2}
    set copies [specify::models project {*}[lmap cell $cells {set cell cells/$cell/$cell.v}]]
    lassign [specify::delays lib/ipdex_tt_vbn0.lib {*}$copies] code lines
    set program [file join $out project models.vvp]
    lassign [helpers::run iverilog -g2012 -gspecify -o $program {*}$copies] compiled messages
    list $code [llength $lines] $compiled $messages \
        [lmap model $copies {regexp -all {\mendspecify\M} [specify::text $model]}]
} -result {0 4 0 {} {1 1 1 1}}

cleanupTests
