# ----------------------------------------------------------------------
# sequence.test   The bench 'sequence' of D4XOR2 (benches/sequence.tcl)
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $helpers::root benches sequence.tcl]

namespace eval seq {
    variable cases  tests/cases/sequence
    # A folder of each run's own, so that two runs at once do not meet,
    # which is removed when every test passed.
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

# A corner header without models, for the stand-in cell. Each key of
# values is a parameter of tests/cases/sequence/stub.spice.
proc seq::stub_header {name values} {
    variable out
    set values [dict merge {
        yh_cross 80p  yl_cross 120p  dip_at 0  dip_level {vdd}
        second_cross 150p  parked_current 5u
    } $values]
    set lines [list "* $name" ".temp 25" ".param vdd=1.2" ".param vbn=0.0"]
    dict for {key value} $values {
        lappend lines ".param $key={$value}"
    }
    write [file join $out headers $name.spice] [join $lines \n]\n
}

# The typical corner of the kit, as signoff writes it for tt_vbn0.
proc seq::tt_header {path} {
    variable kit
    write $path [join [list "* tt_vbn0" \
        ".lib [file join $kit models cornerMOSlv.lib] mos_tt" \
        ".temp 25" ".param vdd=1.2" ".param vbn=0.0"] \n]\n
}

# The schematic as ngspice reads it. The kit's MOSFETs are subcircuits, so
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

# Runs the bench as signoff does, and returns {exit-code output}.
proc seq::bench {name header netlist} {
    variable out
    variable spice
    set folder [file join $out $name]
    file delete -force $folder
    file mkdir $folder
    run env SPICE_USERINIT_DIR=$spice SIGNOFF_DIR=$folder \
        SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist tclsh benches/sequence.tcl
}

proc seq::stub {name values} {
    variable cases
    bench $name [stub_header $name $values] $cases/stub.spice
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

test sequence-report {every figure of the stand-in, Y_L falling later} -body {
    seq::stub report {yh_cross 80p yl_cross 120p}
} -result {0 {null_ps = 120.0
crowbar_na = 10.0000
held_v = 1.2000
held_pct = 100.00
a_first_null_ps = 150.0
a_null_vss_ua = 5.0000}}

test sequence-worse-yh {Y_H falls later: its time is printed} -body {
    seq::figure [lindex [seq::stub worse-yh {yh_cross 120p yl_cross 80p}] 1] null_ps
} -result 120.0

test sequence-worse-proc {the worse of two times in both orders} -body {
    list [sequence::worse 80.0 120.0] [sequence::worse 120.0 80.0]
} -result {120.0 120.0}

# Y_L falls 2.7 ns after B's null, after A's fall between the cycles.
test sequence-never-falls {an output that does not fall in its cycle: the window length} -body {
    seq::figure [lindex [seq::stub never-falls {yh_cross 80p yl_cross 2.7n}] 1] null_ps
} -result 2000.0

test sequence-rises-again {an output back above 10 % at the window's end has not fallen} -body {
    format %.1f [sequence::output_ps 0.5 6.1e-9 0.12 6.02e-9 8.02e-9]
} -result 2000.0

# ----------------------------------------------------------------------
# The edges of the null window (B's return at 50 % of vdd, 2 ns later
# the end)
# ----------------------------------------------------------------------

test sequence-end-inside {a fall 0.2 ps before the window's end is timed} -body {
    seq::figure [lindex [seq::stub end-inside {yh_cross -1n yl_cross 2000p-0.2p}] 1] null_ps
} -result 1999.8

test sequence-end-past {a fall 0.2 ps after the window's end: the window length} -body {
    seq::figure [lindex [seq::stub end-past {yh_cross -1n yl_cross 2000p+0.2p}] 1] null_ps
} -result 2000.0

test sequence-start-before {a fall 0.2 ps before B's return: already below} -body {
    seq::figure [lindex [seq::stub start-before {yh_cross -1n yl_cross -0.2p}] 1] null_ps
} -result 0.0

test sequence-start-after {a fall 0.2 ps after B's return is timed} -body {
    seq::figure [lindex [seq::stub start-after {yh_cross -1n yl_cross 0.2p}] 1] null_ps
} -result 0.2

test sequence-second-null {the second cycle's fall after B's null is timed} -body {
    seq::figure [lindex [seq::stub second-null {second_cross 237.5p}] 1] a_first_null_ps
} -result 237.5

# ----------------------------------------------------------------------
# The hold window, from A's null to B's null
# ----------------------------------------------------------------------

test sequence-held-dip-before-start {a dip that ends 1 ps before A's null is not counted} -body {
    seq::figure [lindex [seq::stub dip-before-start {dip_at -2p dip_level 0.6}] 1] held_pct
} -result 100.00

test sequence-held-dip-after-start {a dip that starts 1 ps after A's null is the lowest level} -body {
    set output [lindex [seq::stub dip-after-start {dip_at 2p dip_level 0.6}] 1]
    list [seq::figure $output held_v] [seq::figure $output held_pct]
} -result {0.6000 50.00}

test sequence-held-dip-before-end {a dip that ends 1 ps before B's null is the lowest level} -body {
    seq::figure [lindex [seq::stub dip-before-end {dip_at 2n-2p dip_level 0.6}] 1] held_pct
} -result 50.00

test sequence-held-dip-after-end {a dip that starts 1 ps after B's null is not counted} -body {
    seq::figure [lindex [seq::stub dip-after-end {dip_at 2n+2p dip_level 0.6}] 1] held_pct
} -result 100.00

# ----------------------------------------------------------------------
# Currents of the stand-in, which draws 10 nA in the crowbar window, 5 uA
# in the 0.5 ns after the second cycle's A null and 1 uA elsewhere, while
# the eight loads draw the same to ground
# ----------------------------------------------------------------------

test sequence-crowbar-hand {the DUT's own VSS current over the crowbar window} -body {
    seq::figure [lindex [seq::stub crowbar-hand {}] 1] crowbar_na
} -result 10.0000

test sequence-parked-hand {the DUT's own VSS current after A's null} -body {
    seq::figure [lindex [seq::stub parked-hand {parked_current 2.5u}] 1] a_null_vss_ua
} -result 2.5000

# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------

test sequence-log-good {figures read from a real ngspice log} -body {
    seq::run tclsh benches/sequence.tcl --log $seq::cases/good.out
} -result {0 {null_ps = 278.9
crowbar_na = 16.3587
held_v = 1.1973
held_pct = 99.77
a_first_null_ps = 233.2
a_null_vss_ua = -0.9586}}

test sequence-log-missing {a missing ngspice log is refused} -body {
    seq::run tclsh benches/sequence.tcl --log $seq::cases/ABSENT.out
} -result {1 {sequence: ngspice log tests/cases/sequence/ABSENT.out: no such file}}

test sequence-log-garbled {a damaged value in the log is refused} -body {
    seq::run tclsh benches/sequence.tcl --log $seq::cases/garbled.out
} -result {1 {sequence: tests/cases/sequence/garbled.out gives measure yl_to an unreadable value '2.37#1169e-05'}}

test sequence-log-edge {an edge away from the template's time is refused} -body {
    set measures [sequence::measures [seq::slurp $seq::cases/good.out]]
    dict set measures second_a_null 11.5205e-9
    sequence::figures $measures
} -returnCodes error -result {sequence: measure second_a_null reads 11.5205e-9 s, not 1.15200e-08 s where the template puts it}

test sequence-log-truncated {a log cut off before its measures is refused} -body {
    seq::run tclsh benches/sequence.tcl --log $seq::cases/truncated.out
} -result {1 {sequence: tests/cases/sequence/truncated.out has no measure vdd_set}}

test sequence-netlist-missing {a missing netlist is refused} -body {
    seq::bench netlist-missing [seq::stub_header netlist-missing {}] \
        $seq::cases/ABSENT.spice
} -match glob -result {1 {sequence: netlist /*/tests/cases/sequence/ABSENT.spice: no such file}}

test sequence-netlist-garbled {a netlist cut off in a device line fails in ngspice} -body {
    seq::bench netlist-garbled [seq::stub_header netlist-garbled {}] \
        $seq::cases/garbled.spice
} -match glob -result {1 {sequence: ngspice failed on /*/netlist-garbled/sequence.sp: Error: Mismatch of .subckt ... .ends statements! (see /*/netlist-garbled/sequence.log)}}

test sequence-netlist-no-cell {a netlist without D4XOR2 is refused} -body {
    seq::bench netlist-no-cell [seq::stub_header netlist-no-cell {}] \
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
} -result {0 6 0 0}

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

# The model holds Y_H at 1 from A's null to B's null, so the prediction
# is vdd. At the leakage corner the floating node needs over 100 ns to
# lower the output by 10 % (the row low_hold), so over the 2 ns gap at tt
# it drifts by far less than the 1 % that the test allows. The lowest
# level is a dip of a few mV as A_H falls, and Y_H is back at vdd when B
# returns to null.
test sequence-schematic-held {held_v against the model's level and the second deck} -body {
    set held [seq::figure $seq::output held_v]
    set least [seq::figure $seq::second_log held_min]
    set end   [seq::figure $seq::second_log held_end]
    list [expr {$held >= 0.99 * 1.2 && $held <= 1.2 + 1e-3}] \
        [expr {abs($held - $least) < 1e-3}] [expr {$end >= $held}]
} -result {1 1 1}

test sequence-schematic-second-null {a_first_null_ps against TRIG/TARG in the second deck, within 1 ps} -body {
    set bench  [seq::figure $seq::output a_first_null_ps]
    set second [expr {[seq::figure $seq::second_log second_null] * 1e12}]
    list [expr {abs($bench - $second) < 1.0}] [expr {$bench > 100 && $bench < 500}]
} -result {1 1}

test sequence-schematic-faulted {the A-gated copy never returns to null, nor holds with A null} -body {
    set output [lindex [seq::bench schematic-faulted $seq::header $seq::faulted] 1]
    list [seq::figure $output null_ps] [expr {[seq::figure $output held_pct] < 10}]
} -result {2000.0 1}

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $seq::out
}
cleanupTests
