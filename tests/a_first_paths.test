# ----------------------------------------------------------------------
# a_first_paths.test   The study a_first_paths (benches/a_first_paths.tcl)
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $helpers::root benches a_first_paths.tcl]

namespace eval paths {
    variable cases  tests/cases/a_first_paths
    # A folder of each run's own, so that two runs at once do not meet,
    # which is removed when every test passed.
    variable out    [file join $helpers::root build tests a_first_paths [pid]]
    # hand figures agree within half an attocoulomb
    variable within 0.0005
}

# ----------------------------------------------------------------------
# Procedures
# ----------------------------------------------------------------------

proc paths::path {name} {
    variable cases
    file join $helpers::root $cases $name
}

proc paths::ammeters {name} {
    variable cases
    a_first_paths::ammeters [helpers::read_file [path $name]] $cases/$name
}

# Lines of the netlist with ammeters that are not in the case, and lines
# of the case that are not in it.
proc paths::added {name} {
    set before [split [helpers::read_file [path $name]] \n]
    lmap line [split [ammeters $name] \n] {
        if {$line in $before} continue
        set line
    }
}

proc paths::removed {name} {
    set after [split [ammeters $name] \n]
    lmap line [split [helpers::read_file [path $name]] \n] {
        if {$line in $after} continue
        set line
    }
}

proc paths::results {name {text ""}} {
    variable cases
    if {$text eq ""} {
        set text [helpers::read_file [path $name]]
    }
    a_first_paths::results $text $cases/$name
}

# The figures that differ from the hand's by more than within, with
# their values.
proc paths::off {results hand} {
    variable within
    set found {}
    dict for {name value} $hand {
        set figure [dict get $results $name]
        if {abs($figure - $value) > $within} {
            lappend found $name $figure
        }
    }
    return $found
}

# A header without models, for the stand-in.
proc paths::standin_header {} {
    join {"* stand-in" ".temp 25" ".param vdd=1.2" ".param vbn=0.0"} \n
}

# A run folder of the bench alone, without ammeters or the study's
# measures.
proc paths::bench_run {run header netlist} {
    file delete -force $run
    file mkdir $run
    a_first_paths::write_file [file join $run header.spice] $header\n
    file copy $netlist [file join $run cells.spice]
    a_first_paths::write_file [file join $run .spiceinit] [a_first_paths::spiceinit]\n
    return $run
}

# ----------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------

file delete -force $paths::out
file mkdir $paths::out

# ----------------------------------------------------------------------
# Ammeters
# ----------------------------------------------------------------------

test paths-ammeters-good {the stack PMOS, the pull-down NMOS of each node and the pull-down's VSS side move behind ammeters} -body {
    join [paths::added good.spice] \n
} -result {X3 nh B_H vss_pulldown VBN sg13_lv_nmos w=1u l=0.13u
X4 dh_pulldown A_L nh VBN sg13_lv_nmos w=1.18u l=0.13u
X5 nl A_H dh_pulldown VBN sg13_lv_nmos w=1.18u l=0.13u
X6 dl_stack B_H sl VDD sg13_lv_pmos w=1u l=0.13u
X7 vss_pulldown B_L nl VBN sg13_lv_nmos w=1u l=0.13u
X8 sh B_H dh_stack VDD sg13_lv_pmos w=1u l=0.13u
X10 dl_pulldown A_L nl VBN sg13_lv_nmos w=1.18u l=0.13u
X13 nh A_H dl_pulldown VBN sg13_lv_nmos w=1.18u l=0.13u
* ammeters of the study a_first_paths
vstack_dh      dh_stack       dh             0
vpulldown_dh   dh             dh_pulldown    0
vstack_dl      dl_stack       dl             0
vpulldown_dl   dl             dl_pulldown    0
vpulldown_vss  vss_pulldown   VSS            0}

# The keepers and the output inverters, whose gates or VDD side are on
# the nodes, stay where they are.
test paths-ammeters-good-removed {only the moved devices leave, and the continued line is joined} -body {
    join [paths::removed good.spice] \n
} -result {X3 nh B_H VSS VBN sg13_lv_nmos w=1u l=0.13u
X4 dh A_L nh VBN sg13_lv_nmos w=1.18u l=0.13u
X5 nl A_H dh VBN sg13_lv_nmos w=1.18u l=0.13u
X6 dl B_H sl VDD sg13_lv_pmos w=1u l=0.13u
X7 VSS B_L nl VBN sg13_lv_nmos w=1u l=0.13u
X8 sh B_H dh VDD sg13_lv_pmos w=1u l=0.13u
X10 dl A_L nl VBN sg13_lv_nmos w=1.18u l=0.13u
X13 nh A_H dl VBN sg13_lv_nmos
+ w=1.18u l=0.13u}

test paths-ammeters-no-dh {a cell without the node dh is refused} -body {
    paths::ammeters no_dh.spice
} -returnCodes error -result {a_first_paths: tests/cases/a_first_paths/no_dh.spice: D4XOR2 has no node dh}

test paths-ammeters-no-stack {a node without its stack PMOS is refused, though its keeper is on it} -body {
    paths::ammeters no_stack.spice
} -returnCodes error -result {a_first_paths: tests/cases/a_first_paths/no_stack.spice: D4XOR2 has no precharge-stack PMOS (sg13_lv_pmos) between dl and sh or sl}

test paths-ammeters-no-pulldown {a node with only a gate on it is refused} -body {
    paths::ammeters no_pulldown.spice
} -returnCodes error -result {a_first_paths: tests/cases/a_first_paths/no_pulldown.spice: D4XOR2 has no pull-down NMOS (sg13_lv_nmos) with a drain or source on dh}

test paths-ammeters-no-foot {a pull-down without a device on VSS is refused} -body {
    paths::ammeters no_foot.spice
} -returnCodes error -result {a_first_paths: tests/cases/a_first_paths/no_foot.spice: D4XOR2 has no pull-down NMOS (sg13_lv_nmos) with a drain or source on VSS}

test paths-ammeters-garbled {a device line cut short is refused} -body {
    paths::ammeters garbled.spice
} -returnCodes error -result {a_first_paths: tests/cases/a_first_paths/garbled.spice line 10 cannot be read: X5 nl A_H dh VBN}

test paths-ammeters-other-model {a device of another model is refused} -body {
    paths::ammeters other_model.spice
} -returnCodes error -result {a_first_paths: tests/cases/a_first_paths/other_model.spice line 10: device X5 is a sg13_hv_nmos, not a sg13_lv_pmos or sg13_lv_nmos}

test paths-ammeters-clash {a net that an ammeter would add is refused} -body {
    paths::ammeters clash.spice
} -returnCodes error -result {a_first_paths: tests/cases/a_first_paths/clash.spice: D4XOR2 already has a net dh_stack}

test paths-ammeters-no-cell {a netlist without D4XOR2 is refused} -body {
    paths::ammeters no_cell.spice
} -returnCodes error -result {a_first_paths: tests/cases/a_first_paths/no_cell.spice has no subcircuit D4XOR2}

# ----------------------------------------------------------------------
# Charges of the stand-in against the hand
# ----------------------------------------------------------------------

# In attocoulombs (uA ps) over the window of 0 to 500 ps, from the
# waveforms of tests/cases/a_first_paths/standin.spice. DH's stack
# carries 38 + 3 x 200 + 38 = 676, its pull-down 38 - 50 + 100 + 38 = 126,
# and both together 38 + 100 + 38 = 176, since the pull-down's -1 uA under
# the 3 uA stack counts as nothing. DL's stack carries 200 - 50 = 150, its
# pull-down 4 x 350 = 1400, and both together the stack's 200 of positive
# current, which lies wholly under the 4 uA pull-down. The 5 uA pulses
# that end 2 ps before the window and start 2 ps after it count nowhere.
# VSS returns both pull-downs, 126 + 1400 = 1526. The foot carries
# 2 x 200 + 5 x 38 = 590. With both stacks, at least 3 uA from 100 to
# 300 ps and 1 uA from 460 to 498 ps, the foot is smaller in the first
# span and larger in the second, so both together carry 400 + 38 = 438.
set paths::standin [file join $paths::out standin]
catch {
    a_first_paths::prepare $paths::standin [paths::standin_header] [paths::path standin.spice]
    set paths::logs [a_first_paths::simulate [list $paths::standin]]
    a_first_paths::results [dict get $paths::logs $paths::standin] standin
} paths::hand

test paths-hand-stack-larger {DH: stack larger than pull-down} -body {
    paths::off $paths::hand {dh_stack_fc 0.676 dh_pulldown_fc 0.126 dh_through_fc 0.176}
} -result {}

test paths-hand-pulldown-larger {DL: pull-down larger than stack} -body {
    paths::off $paths::hand {dl_stack_fc 0.150 dl_pulldown_fc 1.400 dl_through_fc 0.200}
} -result {}

test paths-hand-total {both nodes together, and the DUT's VSS} -body {
    paths::off $paths::hand {through_fc 0.376 vss_fc 1.526}
} -result {}

test paths-hand-foot {both stacks and the pull-down's VSS side, each the larger in turn} -body {
    paths::off $paths::hand {vss_pulldown_fc 0.590 vss_through_fc 0.438}
} -result {}

# ----------------------------------------------------------------------
# Reading the log
# ----------------------------------------------------------------------

test paths-log-good {figures read from a real ngspice log of the good cell at tt} -body {
    a_first_paths::report good tt [paths::results good.out]
} -result {good     tt  a_null_vss_ua   =    -0.9586
good     tt  vss_fc          =    -0.4793
good     tt  dh_stack_fc     =     0.0424
good     tt  dh_pulldown_fc  =     0.2780
good     tt  dh_through_fc   =     0.0366
good     tt  dl_stack_fc     =    -0.0926
good     tt  dl_pulldown_fc  =     0.3787
good     tt  dl_through_fc   =     0.0606
good     tt  through_fc      =     0.0972
good     tt  vss_pulldown_fc =    -0.5193
good     tt  vss_through_fc  =     0.0003}

test paths-log-garbled {a damaged value is refused} -body {
    paths::results garbled.out
} -returnCodes error -result {a_first_paths: tests/cases/a_first_paths/garbled.out gives measure through_dh an unreadable value '3.66#483e-17'}

test paths-log-missing {a missing measure is refused} -body {
    paths::results missing.out
} -returnCodes error -result {a_first_paths: tests/cases/a_first_paths/missing.out has no measure pulldown_dl}

test paths-log-failed {a measure that ngspice reports as failed is refused} -body {
    set text [helpers::read_file [paths::path good.out]]
    regsub -line {^through_dl\s.*$} $text \
        { .meas tran through_dl integ v(through_current_dl) from=1.152e-08 to=1.202e-08 failed!} text
    paths::results good.out $text
} -returnCodes error -result {a_first_paths: tests/cases/a_first_paths/good.out: measure through_dl failed}

test paths-log-window {a charge integrated from 0.25 ps after the window's start is refused} -body {
    paths::results window.out
} -returnCodes error -result {a_first_paths: tests/cases/a_first_paths/window.out integrates stack_dl from 1.15225e-08 s to 1.20200e-08 s, not from 1.15200e-08 s to 1.20200e-08 s}

# ----------------------------------------------------------------------
# Corners and runs
# ----------------------------------------------------------------------

test paths-header-ss {the slow corner's header, as signoff writes it} -body {
    a_first_paths::header ss
} -result [join [list "* ss" \
    ".lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] mos_ss" \
    ".temp 125" ".param vdd=1.08" ".param vbn=0.0"] \n]

test paths-header-unknown {a corner that the study does not hold is refused} -body {
    a_first_paths::header ff
} -returnCodes error -result {a_first_paths: no corner ff (the corners are tt, ss)}

test paths-spiceinit {one thread and the kit's compiled models} -body {
    set lines [split [a_first_paths::spiceinit] \n]
    list [lindex $lines 0] [llength [lsearch -all -glob $lines "osdi *psp103.osdi"]]
} -result {{set num_threads=1} 1}

test paths-run-fails {a run whose deck ngspice refuses fails the study} -body {
    set run [file join $paths::out no-supply]
    a_first_paths::prepare $run {* without vdd} [paths::path standin.spice]
    a_first_paths::simulate [list $run]
} -returnCodes error -match glob -result {a_first_paths: 1 of 1 runs failed: sequence: ngspice failed on */no-supply/sequence.sp: * (see */no-supply/sequence.log)}

test paths-usage {an unknown argument is refused} -body {
    lassign [helpers::run tclsh benches/a_first_paths.tcl --log good.out] code output
    regsub {\n?child process exited abnormally$} $output {} output
    list $code $output
} -result {1 {a_first_paths: usage: tclsh benches/a_first_paths.tcl}}

# ----------------------------------------------------------------------
# The faulted copy
# ----------------------------------------------------------------------

test paths-patch-missing {a missing patch is refused} -setup {
    set saved [list $a_first_paths::folder $a_first_paths::patch]
    set a_first_paths::folder $paths::out
    set a_first_paths::patch  [paths::path ABSENT.patch]
} -body {
    a_first_paths::faulted
} -cleanup {
    lassign $saved a_first_paths::folder a_first_paths::patch
} -returnCodes error -match glob -result {a_first_paths: patch */tests/cases/a_first_paths/ABSENT.patch: no such file}

test paths-patch-stale {a patch that does not apply to the copy is refused} -setup {
    set saved [list $a_first_paths::folder $a_first_paths::patch]
    set a_first_paths::folder $paths::out
    set a_first_paths::patch  [paths::path stale.patch]
} -body {
    a_first_paths::faulted
} -cleanup {
    lassign $saved a_first_paths::folder a_first_paths::patch
} -returnCodes error -match glob -result {a_first_paths: the patch does not apply to the copy in */faulted: *FAILED*}

# ----------------------------------------------------------------------
# The good cell at tt, with ammeters and without
# ----------------------------------------------------------------------

# The study's run and the bench's own run of the same netlist go at once
# and take about 15 s.
set paths::netlist [file join $helpers::root build extracted D4XOR2.spice]
set paths::header  [a_first_paths::header tt]
set paths::study   [file join $paths::out good_tt]
set paths::bench   [file join $paths::out bench_tt]
catch {
    a_first_paths::prepare $paths::study $paths::header $paths::netlist
    paths::bench_run $paths::bench $paths::header $paths::netlist
    set paths::logs [a_first_paths::simulate [list $paths::study $paths::bench]]
    list [a_first_paths::results [dict get $paths::logs $paths::study] study] \
        [sequence::figures [sequence::measures [dict get $paths::logs $paths::bench] bench]] \
        [sequence::figures [sequence::measures [dict get $paths::logs $paths::study] study]]
} paths::good

test paths-good-tt-vss {the study's a_null_vss_ua is the bench's, within 0.5 %} -body {
    lassign $paths::good study bench
    set ours   [dict get $study a_null_vss_ua]
    set theirs [dict get $bench a_null_vss_ua]
    expr {abs($ours - $theirs) <= 0.005 * abs($theirs)}
} -result 1

test paths-good-tt-unchanged {the ammeters change none of the bench's figures by 0.5 %} -body {
    lassign $paths::good study bench with
    lmap name {null_ps crowbar_na held_v a_first_null_ps a_null_vss_ua} {
        expr {abs([dict get $with $name] - [dict get $bench $name])
            <= 0.005 * abs([dict get $bench $name])}
    }
} -result {1 1 1 1 1}

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $paths::out
}
cleanupTests
