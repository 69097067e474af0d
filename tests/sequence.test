# ----------------------------------------------------------------------
# sequence.test   The bench 'sequence' of D4XOR2 (benches/sequence.tcl)
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $helpers::root benches sequence.tcl]

namespace eval seq {
    variable cases  tests/cases/sequence
    # A folder of each run's own, so that two runs at once do not meet;
    # it is removed when every test passed.
    variable out    [file join $helpers::root build tests sequence [pid]]
    variable kit    [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    variable spice  [file join $out spice]
}

# ----------------------------------------------------------------------
# Procedures
# ----------------------------------------------------------------------

proc seq::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc seq::slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ngspice's start-up file with the kit's compiled models, as signoff's.
proc seq::spiceinit {} {
    variable kit
    variable spice
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    foreach path [lsort [glob [file join $kit osdi *.osdi]]] {
        lappend lines "osdi $path"
    }
    write [file join $spice .spiceinit] [join $lines \n]\n
}

# A corner header without models, for the stand-in cell: the outputs cross
# 10 % of vdd at null_from + yh and null_from + yl (ngspice expressions).
proc seq::stub_header {name yh yl} {
    variable out
    write [file join $out headers $name.spice] [join [list \
        "* $name" ".temp 25" ".param vdd=1.2" ".param vbn=0.0" \
        ".param yh_cross={$yh}" ".param yl_cross={$yl}"] \n]\n
}

# The typical corner of the kit, as signoff writes it for tt_vbn0.
proc seq::tt_header {path} {
    variable kit
    write $path [join [list "* tt_vbn0" \
        ".lib [file join $kit models cornerMOSlv.lib] mos_tt" \
        ".temp 25" ".param vdd=1.2" ".param vbn=0.0"] \n]\n
}

# The schematic as ngspice reads it: the kit's MOSFETs are subcircuits, so
# each M line becomes an X line. With faulted, each precharge PMOS is gated
# by an A rail in place of its B rail (architecture 8). With split, the
# subcircuit is D4XOR2_SPLIT and every NMOS terminal on VSS goes through
# one ammeter, vnsources.
proc seq::schematic {cdl {faulted 0} {split 0}} {
    set lines {}
    foreach line [split [slurp $cdl] \n] {
        if {[regexp -nocase {^m(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line \
                -> name drain gate source body model rest]} {
            if {$faulted && [string match -nocase *pmos $model]} {
                set gate [string map {B_H A_H B_L A_L} $gate]
            }
            if {$split} {
                if {$drain eq "VSS"}  { set drain nsrc }
                if {$source eq "VSS"} { set source nsrc }
            }
            set line "XM$name $drain $gate $source $body $model$rest"
        } elseif {$split && [regexp -nocase {^\.subckt\s+D4XOR2\s} $line]} {
            regsub -nocase {^\.subckt\s+D4XOR2} $line {.SUBCKT D4XOR2_SPLIT} line
        } elseif {$split && [regexp -nocase {^\.ends} $line]} {
            lappend lines "vnsources nsrc VSS 0"
        }
        lappend lines $line
    }
    join $lines \n
}

# {exit-code output} of a command, without Tcl's own note on the exit.
proc seq::run {args} {
    lassign [helpers::run {*}$args] code output
    regsub {\n?child process exited abnormally$} $output {} output
    list $code $output
}

# Runs the bench as signoff does; returns {exit-code output}.
proc seq::bench {name header netlist} {
    variable out
    variable spice
    set folder [file join $out $name]
    file delete -force $folder
    file mkdir $folder
    run env SPICE_USERINIT_DIR=$spice SIGNOFF_DIR=$folder \
        SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist tclsh benches/sequence.tcl
}

proc seq::stub {name yh yl} {
    variable cases
    bench $name [stub_header $name $yh $yl] $cases/stub.spice
}

# The value printed as 'name = value' in an output.
proc seq::figure {output name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# ----------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------

file delete -force $seq::out
seq::spiceinit

# ----------------------------------------------------------------------
# The worse output
# ----------------------------------------------------------------------

test sequence-worse-yl {Y_L falls later: its time is printed} -body {
    seq::stub worse-yl 80p 120p
} -result {0 {null_ps = 120.0
crowbar_na = 10.0000}}

test sequence-worse-yh {Y_H falls later: its time is printed} -body {
    seq::stub worse-yh 120p 80p
} -result {0 {null_ps = 120.0
crowbar_na = 10.0000}}

test sequence-worse-proc {the worse of two times in both orders} -body {
    list [sequence::worse 80.0 120.0] [sequence::worse 120.0 80.0]
} -result {120.0 120.0}

test sequence-never-falls {an output that never falls: the window length} -body {
    seq::stub never-falls 80p 1
} -result {0 {null_ps = 2000.0
crowbar_na = 10.0000}}

test sequence-rises-again {an output back above 10 % at the window's end has not fallen} -body {
    format %.1f [sequence::output_ps 0.5 6.1e-9 0.12 6.02e-9 8.02e-9]
} -result 2000.0

# ----------------------------------------------------------------------
# The edges of the window (B's return at 50 % of vdd, 2 ns later the end)
# ----------------------------------------------------------------------

test sequence-end-inside {a fall 0.2 ps before the window's end is timed} -body {
    seq::figure [lindex [seq::stub end-inside -1n 2000p-0.2p] 1] null_ps
} -result 1999.8

test sequence-end-past {a fall 0.2 ps after the window's end: the window length} -body {
    seq::figure [lindex [seq::stub end-past -1n 2000p+0.2p] 1] null_ps
} -result 2000.0

test sequence-start-before {a fall 0.2 ps before B's return: already below} -body {
    seq::figure [lindex [seq::stub start-before -1n -0.2p] 1] null_ps
} -result 0.0

test sequence-start-after {a fall 0.2 ps after B's return is timed} -body {
    seq::figure [lindex [seq::stub start-after -1n 0.2p] 1] null_ps
} -result 0.2

# ----------------------------------------------------------------------
# The stand-in draws 10 nA in the crowbar window and 1 uA outside it,
# and each of the eight loads draws the same to ground, so only the
# DUT's VSS pin over t0 + 0.5 ns to t0 + 2 ns gives 10 nA
# ----------------------------------------------------------------------

test sequence-crowbar-hand {the DUT's own VSS current over the window} -body {
    seq::figure [lindex [seq::stub crowbar-hand 80p 120p] 1] crowbar_na
} -result 10.0000

# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------

test sequence-log-good {figures read from a real ngspice log} -body {
    seq::run tclsh benches/sequence.tcl --log $seq::cases/good.out
} -result {0 {null_ps = 270.8
crowbar_na = 3.8374}}

test sequence-log-missing {a missing ngspice log is refused} -body {
    seq::run tclsh benches/sequence.tcl --log $seq::cases/ABSENT.out
} -result {1 {sequence: ngspice log tests/cases/sequence/ABSENT.out: no such file}}

test sequence-log-garbled {a damaged value in the log is refused} -body {
    seq::run tclsh benches/sequence.tcl --log $seq::cases/garbled.out
} -result {1 {sequence: tests/cases/sequence/garbled.out gives measure yl_to an unreadable value '8.47#3278e-06'}}

test sequence-log-truncated {a log cut off before its measures is refused} -body {
    seq::run tclsh benches/sequence.tcl --log $seq::cases/truncated.out
} -result {1 {sequence: tests/cases/sequence/truncated.out has no measure vdd_set}}

test sequence-netlist-missing {a missing netlist is refused} -body {
    seq::bench netlist-missing [seq::stub_header netlist-missing 80p 120p] \
        $seq::cases/ABSENT.spice
} -match glob -result {1 {sequence: netlist /*/tests/cases/sequence/ABSENT.spice: no such file}}

test sequence-netlist-garbled {a netlist cut off in a device line fails in ngspice} -body {
    seq::bench netlist-garbled [seq::stub_header netlist-garbled 80p 120p] \
        $seq::cases/garbled.spice
} -match glob -result {1 {sequence: ngspice failed on /*/netlist-garbled/sequence.sp: Error: Mismatch of .subckt ... .ends statements! (see /*/netlist-garbled/sequence.log)}}

test sequence-netlist-no-cell {a netlist without D4XOR2 is refused} -body {
    seq::bench netlist-no-cell [seq::stub_header netlist-no-cell 80p 120p] \
        $seq::cases/nocell.spice
} -match glob -result {1 {sequence: netlist /*/tests/cases/sequence/nocell.spice has no subcircuit D4XOR2}}

test sequence-no-environment {outside signoff the command says what it needs} -body {
    seq::run env -u SIGNOFF_DIR tclsh benches/sequence.tcl
} -result {1 {sequence: SIGNOFF_DIR is not set (signoff sets it; see 'signoff help spec')}}

# ----------------------------------------------------------------------
# The schematic at tt against a second, independent deck
# ----------------------------------------------------------------------

set seq::cdl    [file join $helpers::root cells D4XOR2 D4XOR2.cdl]
set seq::folder [file join $seq::out schematic]
set seq::header [seq::tt_header [file join $seq::folder header.spice]]
set seq::good [seq::write [file join $seq::folder D4XOR2.spice] \
    [seq::schematic $seq::cdl]]
set seq::faulted [seq::write [file join $seq::folder D4XOR2_faulted.spice] \
    [seq::schematic $seq::cdl 1]]

# The bench on the schematic, and the second deck in a folder of its own.
lassign [seq::bench schematic-bench $seq::header $seq::good] seq::code seq::output
set seq::second [file join $seq::folder second]
file mkdir $seq::second
file copy -force $seq::header [file join $seq::second header.spice]
seq::write [file join $seq::second cells.spice] \
    "[seq::slurp $seq::good]\n[seq::schematic $seq::cdl 0 1]\n"
file copy -force $seq::cases/second.sp [file join $seq::second second.sp]
lassign [seq::run env SPICE_USERINIT_DIR=$seq::spice \
    sh -c {cd "$1" && ngspice -b second.sp} sh $seq::second] seq::second_code seq::second_log

test sequence-schematic-runs {the bench and the second deck run on the schematic} -body {
    list $seq::code [regexp -all -line {^\w+ = \S+$} $seq::output] \
        $seq::second_code [regexp -all -line {^\s*Error} $seq::second_log]
} -result {0 2 0 0}

test sequence-schematic-null {null_ps against TRIG/TARG in the second deck, within 1 ps} -body {
    set bench [seq::figure $seq::output null_ps]
    set second [expr {[seq::figure $seq::second_log null_yl] * 1e12}]
    set yh_max [seq::figure $seq::second_log yh_max]
    list [expr {abs($bench - $second) < 1.0}] [expr {$yh_max < 0.12}] \
        [expr {$bench > 100 && $bench < 500}]
} -result {1 1 1}

test sequence-schematic-crowbar {crowbar_na against the integrated NMOS source current, within 3 %} -body {
    set bench [seq::figure $seq::output crowbar_na]
    set second [seq::figure $seq::second_log crowbar]
    list [expr {abs($bench - $second) < 0.03 * abs($second)}] [expr {$bench > 0}]
} -result {1 1}

test sequence-schematic-faulted {the A-gated copy never returns to null} -body {
    seq::figure [lindex [seq::bench schematic-faulted $seq::header $seq::faulted] 1] null_ps
} -result 2000.0

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $seq::out
}
cleanupTests
