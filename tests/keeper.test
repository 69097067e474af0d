# ----------------------------------------------------------------------
# keeper.test   Figures, refusals and a hand check of benches/keeper.tcl
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $helpers::root benches keeper.tcl]

# Test bodies run at the global level, beside tests/all.tcl's own
# variables, so every name of these tests lives in kt.
namespace eval kt {
    variable cases   tests/cases/keeper
    # A folder of each run's own, so that two runs at once do not meet,
    # which is removed when every test passed.
    variable scratch [file join $helpers::scratch keeper [pid]]
    file mkdir $scratch
}

# Each node's figure and the worst, from an ngspice log, to 1 uV.
proc kt::figures {log vbn} {
    set nodes [keeper::nodes [keeper::droops [keeper::measures $log]] $vbn]
    return [list [dict map {name value} $nodes {format %.3f $value}] \
        [format %.3f [keeper::worst $nodes]]]
}

# ----------------------------------------------------------------------
# The worst droop
# ----------------------------------------------------------------------

test keeper-worst-orders {the larger of two unequal droops wins in both orders} -body {
    list [keeper::worst {a 0.2 b 0.7}] [keeper::worst {a 0.7 b 0.2}]
} -result {0.7 0.7}

# first.out: the worst copy of a node comes first (d4_hh 3.0 before d4_ll
# 1.0), and the worst node of all is the first one.
test keeper-worst-first {the worst copy and node come first} -body {
    kt::figures $kt::cases/first.out 0.4
} -result {{d4xor2_dh_vbn400_mv 3.000 d4xor2_dl_vbn400_mv 0.500 drxor2_ck_dh_vbn400_mv 0.500 drxor2_ck_dl_vbn400_mv 2.000} 3.000}

# last.out: the worst copy of each node comes second (d4_ll 2.0 after
# d4_hh 1.0, dr_lh 3.0 after dr_hl 0.5), and the worst node is the last.
test keeper-worst-last {the worst copy and node come last} -body {
    kt::figures $kt::cases/last.out 0
} -result {{d4xor2_dh_vbn0_mv 2.000 d4xor2_dl_vbn0_mv 0.500 drxor2_ck_dh_vbn0_mv 0.500 drxor2_ck_dl_vbn0_mv 3.000} 3.000}

# ----------------------------------------------------------------------
# The low hold
# ----------------------------------------------------------------------

# Each copy's low hold, each held output's figure and the least of each
# cell, D4XOR2 first, from an ngspice log, to 1 ps. In the case logs the
# rails' null is at 4.025 ns and the window ends at 1003 ns, so the
# window is 998.975 ns long.
proc kt::holds {log vbn} {
    set times [keeper::low_holds [keeper::measures $log]]
    set outputs [keeper::outputs $times $vbn]
    return [list [dict map {name value} $times {format %.3f $value}] \
        [dict map {name value} $outputs {format %.3f $value}] \
        [format %.3f [keeper::least [keeper::of_cell $outputs D4XOR2]]] \
        [format %.3f [keeper::least [keeper::of_cell $outputs DRXOR2_CK]]]]
}

test keeper-least-orders {the smaller of two unequal low holds wins in both orders} -body {
    list [keeper::least {a 296.0 b 346.0}] [keeper::least {a 346.0 b 296.0}]
} -result {296.0 296.0}

# first.out: the shorter copy of each output comes first (lh_hl 296 ns
# before lh_lh 396 ns, lh_hh 346 ns before lh_ll 446 ns, and the same
# order 20 ns longer in DRXOR2_CK), and the shorter output is the first
# one.  D4XOR2's hold is the shorter, so it must not give DRXOR2_CK's.
test keeper-low-first {the shortest copy and output come first} -body {
    kt::holds $kt::cases/first.out 0.4
} -result {{lh_hl 296.000 lh_lh 396.000 lh_hh 346.000 lh_ll 446.000 ck_hl 316.000 ck_lh 416.000 ck_hh 366.000 ck_ll 466.000} {d4xor2_yh_low_hold_vbn400_ns 296.000 d4xor2_yl_low_hold_vbn400_ns 346.000 drxor2_ck_yh_low_hold_vbn400_ns 316.000 drxor2_ck_yl_low_hold_vbn400_ns 366.000} 296.000 316.000}

# last.out: the shorter copy of each output comes second (lh_lh 346 ns
# after lh_hl 396 ns, lh_ll 296 ns after lh_hh 446 ns, and the same order
# 10 ns shorter in DRXOR2_CK), the shorter output is the last, and the
# reverse bias point is named vbnm250.  DRXOR2_CK's hold is the shorter,
# so it must not give D4XOR2's.
test keeper-low-last {the shortest copy and output come last} -body {
    kt::holds $kt::cases/last.out -0.25
} -result {{lh_hl 396.000 lh_lh 346.000 lh_hh 446.000 lh_ll 296.000 ck_hl 386.000 ck_lh 336.000 ck_hh 436.000 ck_ll 286.000} {d4xor2_yh_low_hold_vbnm250_ns 346.000 d4xor2_yl_low_hold_vbnm250_ns 296.000 drxor2_ck_yh_low_hold_vbnm250_ns 336.000 drxor2_ck_yl_low_hold_vbnm250_ns 286.000} 296.000 286.000}

# never.out: no copy falls in the window, so each fall measure finds the
# fall that the deck forces just past the window's end (as the deck
# prints it at +0.4 V), and every copy reads the window's length.
test keeper-low-never {a copy that never falls reads the window's length} -body {
    kt::holds $kt::cases/never.out 0.4
} -result {{lh_hl 998.975 lh_lh 998.975 lh_hh 998.975 lh_ll 998.975 ck_hl 998.975 ck_lh 998.975 ck_hh 998.975 ck_ll 998.975} {d4xor2_yh_low_hold_vbn400_ns 998.975 d4xor2_yl_low_hold_vbn400_ns 998.975 drxor2_ck_yh_low_hold_vbn400_ns 998.975 drxor2_ck_yl_low_hold_vbn400_ns 998.975} 998.975 998.975}

# window_edge.out: lh_hl and ck_hl fall 10 ps before the window's end
# and read 10 ps less than the window, lh_lh and ck_lh fall 10 ps past it
# and read the window, as do the hh and ll copies, which never fall.
test keeper-low-window-edge {a fall just inside the window counts, one just past it reads the window} -body {
    kt::holds $kt::cases/window_edge.out 0
} -result {{lh_hl 998.965 lh_lh 998.975 lh_hh 998.975 lh_ll 998.975 ck_hl 998.965 ck_lh 998.975 ck_hh 998.975 ck_ll 998.975} {d4xor2_yh_low_hold_vbn0_ns 998.965 d4xor2_yl_low_hold_vbn0_ns 998.975 drxor2_ck_yh_low_hold_vbn0_ns 998.965 drxor2_ck_yl_low_hold_vbn0_ns 998.975} 998.965 998.965}

# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

test keeper-missing-output {a missing ngspice output fails} -body {
    keeper::measures $kt::cases/ABSENT.out
} -returnCodes error -result {keeper: no ngspice output tests/cases/keeper/ABSENT.out}

test keeper-garbled-output {a garbled ngspice output fails} -body {
    keeper::measures $kt::cases/garbled.out
} -returnCodes error -result {keeper: measure d4_hl_low reads '1.31#500e+00' in tests/cases/keeper/garbled.out}

test keeper-no-start {a held node that never reached its start level fails} -body {
    keeper::droops [keeper::measures $kt::cases/no_start.out]
} -returnCodes error -result {keeper: DRXOR2_CK dh of copy dr_ll never reached its start level (0.230 V at the start of the hold, not 1.188 V), so it has no droop}

# no_eval.out: lh_lh's Y_H is at 22 mV just before the rails' null. It
# never falls through 90 % either, so only this check stops a hold of the
# window's length.
test keeper-low-no-eval {a held output that never evaluated fails} -body {
    keeper::low_holds [keeper::measures $kt::cases/no_eval.out]
} -returnCodes error -result {keeper: D4XOR2 Y_H of low-hold copy lh_lh never evaluated (0.022 V just before the rails' null, not 1.188 V), so it has no low hold}

# ck_no_eval.out: ck_hh's Y_L is at 30 mV just before the rails' null.
test keeper-ck-no-eval {a DRXOR2_CK low-hold copy that never evaluated fails} -body {
    keeper::low_holds [keeper::measures $kt::cases/ck_no_eval.out]
} -returnCodes error -result {keeper: DRXOR2_CK Y_L of low-hold copy ck_hh never evaluated (0.030 V just before the rails' null, not 1.188 V), so it has no low hold}

test keeper-low-other-high {a low-hold copy whose other output rose fails} -body {
    keeper::low_holds [keeper::measures $kt::cases/other_high.out]
} -returnCodes error -result {keeper: D4XOR2 Y_H of low-hold copy lh_hh did not stay low (0.651 V at most, not 0.132 V), so the copy did not evaluate one output alone}

test keeper-low-garbled {a garbled low-hold measure fails} -body {
    keeper::measures $kt::cases/garbled_hold.out
} -returnCodes error -result {keeper: measure lh_hh_fall reads '3.5#025e-07' in tests/cases/keeper/garbled_hold.out}

# missing_hold.out: ngspice failed the measure lh_ll_fall, so it printed
# no value for it.
test keeper-low-missing {a missing low-hold measure fails} -body {
    keeper::measures $kt::cases/missing_hold.out
} -returnCodes error -result {keeper: measure lh_ll_fall is missing from tests/cases/keeper/missing_hold.out}

# The bench run as signoff runs it: exit status and its 'keeper:' lines.
proc kt::bench {netlist folder} {
    variable scratch
    lassign [helpers::run env SIGNOFF_NETLIST=$netlist \
        SIGNOFF_DIR=[file join $scratch $folder] tclsh benches/keeper.tcl] code output
    return [list $code [helpers::lines $output "keeper:"]]
}

# The exit status, and 1 if the bench's lines match a pattern.
proc kt::matching {result pattern} {
    lassign $result code lines
    return [list $code [string match $pattern [join $lines]]]
}

test keeper-missing-netlist {the bench exits non-zero without its netlist} -body {
    kt::bench $kt::cases/ABSENT.spice absent
} -result {1 {{keeper: no netlist tests/cases/keeper/ABSENT.spice}}}

test keeper-failed-simulation {the bench exits non-zero when ngspice fails} -body {
    kt::matching [kt::bench $kt::cases/broken.spice broken] \
        {keeper: ngspice failed on */keeper_vbn0.sp *}
} -result {1 1}

# ----------------------------------------------------------------------
# Droop against a hand calculation
# ----------------------------------------------------------------------
#
# The bench's own deck runs on a copy of the schematic without the
# keeper of DRXOR2_CK's DH, and the droop between holds of 5 and 8 ns is
# compared with I_leak * 3 ns / C, because with its keeper the node sags
# less than a millivolt, as much from the precharge tail and the CK edge
# as from leakage times the keeper's resistance, which no hand figure
# pins within a factor of 2, while the difference of two holds cancels
# the 50 mV kick that CK gives the floating node through the precharge
# PMOS at the start of both.
#
# The held state is copy dr_hh (CK, A_H and B_H high, DL discharged) at
# VBN = +0.4 V, where leakage is largest and the droop stays linear (the bench
# reads 51.0, 71.6, 92.0 and 112.3 mV at holds of 5, 6, 7 and 8 ns).
#
# C of DH comes from the kit's PSP model at that operating point, with DH
# at 1.32 V, mos_ff and 125 C, as ngspice's op values cjd, cgdol, cgsol
# and cgg.
#   MP0  precharge, drain   junction 0.20 + overlap to CK 0.24    0.44 fF
#   MN0  A_H, on to NL      junction 0.36 + overlap to A_H 0.74   1.10 fF
#   MN1  A_L, off           junction 0.36 + overlap to A_L 0.63   0.99 fF
#   MP4  output gate        channel 0.32 + overlaps 0.96 + 1.22   2.50 fF
#   MN7  output gate        channel 0.88 + overlaps 0.79 + 0.79   2.46 fF
#   MP2  keeper             deleted                               0
#   wire                    none in the schematic (the extracted
#                           wire capacitance adds here)           0
#   C                                                             7.49 fF
# NL sits about a threshold below DH behind MN0, which is in weak
# inversion and saturated, so NL barely follows DH and adds only about
# 0.4 fF on this time scale (an AC check at 1 MHz reads 7.88 fF), and
# the leakage falls about 3 % as DH drops 70 mV, so the droop runs about
# 9 % under the hand figure (61.3 mV against 67.3 mV for 3 ns at
# 168 nA). The test accepts 0.75 to 1.33 times the hand figure, so a
# droop, hold or current off by a factor of 2 (or 1.5) fails it.

namespace eval kt {
    variable hand_c 7.49e-15
}

# The schematic of both cells, M lines as X instances, with DRXOR2_CK's
# DH keeper (drain DH, gate Y_H) deleted.
proc kt::schematic_without_keeper {target} {
    set text ""
    set deleted 0
    foreach cell {D4XOR2 DRXOR2_CK} {
        set handle [open cells/$cell/$cell.cdl r]
        foreach line [split [read $handle] \n] {
            if {[regexp {^M} $line]} {
                set line X$line
            }
            if {$cell eq "DRXOR2_CK"
                    && [regexp {^XM\S*\s+DH\s+Y_H\s+VDD\s+VDD\s+sg13_lv_pmos\s} $line]} {
                incr deleted
                continue
            }
            append text $line \n
        }
        close $handle
    }
    if {$deleted != 1} {
        error "deleted $deleted keepers of DRXOR2_CK's DH, not 1"
    }
    set handle [open $target w]
    puts -nonewline $handle $text
    close $handle
    return $target
}

# The current that DH draws in the held state of copy dr_hh, with DH held
# at 1.32 V by a source: a DC operating point.
proc kt::held_leakage {netlist folder vbn} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set deck [string map [list @MODELS@ $kit/models/cornerMOSlv.lib \
        @OSDI@ $kit/osdi @NETLIST@ [file normalize $netlist] @VBN@ $vbn] \
{held state of the DH of DRXOR2_CK, copy dr_hh
.lib @MODELS@ mos_ff
.temp 125
.options reltol=1e-5 vntol=1e-8 abstol=1e-15
.include @NETLIST@
vsupply  vdd     0  1.32
vbody    vbn     0  @VBN@
vhigh    high    0  1.32
vhold    xdr.dh  0  1.32
*      CK    A_H   A_L  B_H   B_L  Y_H  Y_L  VDD  VSS  VBN
xdr    high  high  0    high  0    yh   yl   vdd  0    vbn  DRXOR2_CK
.control
pre_set num_threads=1
pre_osdi @OSDI@/psp103.osdi
pre_osdi @OSDI@/psp103_nqs.osdi
op
print i(vhold)
.endc
.end
}]
    set log [keeper::simulate $deck $folder held_leakage]
    set handle [open $log r]
    set output [read $handle]
    close $handle
    if {![regexp -line {^i\(vhold\)\s*=\s*(\S+)} $output -> current]} {
        error "no current of vhold in $log"
    }
    return [expr {-$current}]
}

# The droop difference of the two holds against the hand figure: "ok",
# or both figures.
proc kt::hand_check {} {
    variable scratch
    variable hand_c
    set folder [file join $scratch hand]
    file mkdir $folder
    set netlist [schematic_without_keeper [file join $folder cells.spice]]
    set droops {}
    foreach hold {5e-9 8e-9} {
        set log [keeper::simulate [keeper::deck $netlist 0.4 $hold] $folder hold_$hold]
        lappend droops [dict get [keeper::droops [keeper::measures $log]] dr_hh]
    }
    set measured [expr {[lindex $droops 1] - [lindex $droops 0]}]
    set current [held_leakage $netlist $folder 0.4]
    set hand [expr {$current * 3e-9 / $hand_c * 1000.0}]
    set ratio [expr {$measured / $hand}]
    if {$ratio < 0.75 || $ratio > 1.33} {
        return [format "droop %.1f mV in 3 ns against %.1f mV from the hand calculation (%.0f nA)" \
            $measured $hand [expr {$current * 1e9}]]
    }
    return ok
}

test keeper-hand {droop of DRXOR2_CK's DH without its keeper against I_leak * t / C} -body {
    kt::hand_check
} -result ok

# ----------------------------------------------------------------------
# Low hold against a hand calculation
# ----------------------------------------------------------------------
#
# The bench's low hold of copy lh_hl (A_H with B_L, Y_H held) at VBN 0,
# from its own deck on both cells' extracted netlists, is compared with
# t = C * dV / I for DH, the floating node behind Y_H, from runs of one
# extracted D4XOR2 at the same corner (ff, 1.32 V, 125 C).
#
#   start level   DH at the operating point of the evaluated state   0.03 mV
#   90 % level    DH at which Y_H falls through 1.188 V, in a DC
#                 sweep of DH held by a source in the held state     0.6135 V
#   I             net current into DH at the middles of four equal
#                 parts of the rise, DH held by a source (16.17,
#                 13.90, 12.05 and 15.22 nA), mean                   14.33 nA
#   C dV          charge that the source gives DH as it steps it
#                 from the start to the 90 % level, with the leakage
#                 that flows in meanwhile                            5.719 fC
#   t             C dV / I                                           399.0 ns
#   bench         from A's null to Y_H at 90 %                       390.4 ns
#
# I is the leakage of the precharge stack and the keeper into DH, less
# that of the off A devices out of it. The transient adds two effects
# that the estimate leaves out. The A_H edge kicks DH below 0 V, which
# lengthens the hold, and NH, charged during precharge, feeds DH through
# the off A_L device, which shortens it. The test accepts 0.67 to 1.5
# times the estimate, so a current, charge or time off by a factor of 2
# fails it.

# copy, VBN, parts of the rise, and the charge step
namespace eval kt {
    variable low_copy  lh_hl
    variable low_vbn   0
    variable low_parts 4
    variable step_from 1e-9
    variable step_top  1.1e-9
    variable step_to   2e-9
}

# Both cells' extracted netlists, as signoff's extraction left them, in
# one file of the folder, for the bench's deck. A missing one fails.
proc kt::extracted {folder} {
    set text ""
    foreach cell {D4XOR2 DRXOR2_CK} {
        set path [file join $helpers::root build extracted $cell.spice]
        if {![file isfile $path]} {
            error "no extracted netlist $path (make it with\
                'signoff extract signoff/ipdex.toml D4XOR2 DRXOR2_CK')"
        }
        append text [helpers::read_file $path] \n
    }
    set target [file join $folder extracted.spice]
    set handle [open $target w]
    puts -nonewline $handle $text
    close $handle
    return $target
}

# A deck of one extracted D4XOR2 at the leakage corner in the state of
# copy lh_hl: B_L high, B_H low, A_L low and A_H high (evaluated) or low
# (held, after A's null). With a hold, a source of that value drives DH.
# The analysis lines go in the control section.
proc kt::low_deck {netlist vbn a_h hold analysis} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set source ""
    if {$hold ne ""} {
        set source "vhold xd.dh 0 $hold"
    }
    return [string map [list @MODELS@ $kit/models/cornerMOSlv.lib \
        @OSDI@ $kit/osdi @NETLIST@ [file normalize $netlist] @VBN@ $vbn \
        @SUPPLY@ $keeper::supply @A_H@ $a_h @SOURCE@ $source \
        @ANALYSIS@ $analysis] \
{DH of D4XOR2 in the state of copy lh_hl
.lib @MODELS@ mos_ff
.temp 125
.options reltol=1e-5 vntol=1e-8 abstol=1e-15
.include @NETLIST@
vsupply  vdd   0  @SUPPLY@
vbody    vbn   0  @VBN@
vhigh    high  0  @SUPPLY@
@SOURCE@
*      A_H   A_L  B_H  B_L   Y_H  Y_L  VDD  VSS  VBN
xd     @A_H@ 0    0    high  yh   yl   vdd  0    vbn  D4XOR2
* the other node is held high by its keeper
.nodeset v(xd.dl)=@SUPPLY@
.control
pre_set num_threads=1
pre_osdi @OSDI@/psp103.osdi
pre_osdi @OSDI@/psp103_nqs.osdi
@ANALYSIS@
.endc
.end
}]
}

# The values that a log prints as "NAME = value", in order, for one name.
proc kt::printed {log name} {
    set values {}
    foreach line [split [helpers::read_file $log] \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)} $line -> found value]
                && [string equal -nocase $found $name]} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "no value of $name in $log"
    }
    return $values
}

# The sum of the extracted wiring capacitors on DH, in F.
proc kt::wiring {netlist} {
    set sum 0.0
    set inside 0
    foreach line [split [helpers::read_file $netlist] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} {
            set inside [string equal $cell D4XOR2]
        } elseif {$inside && [regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]
                && ([string equal -nocase $a dh] || [string equal -nocase $b dh])} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

# The figures of the estimate and the bench's figure, as a dict.
proc kt::low_estimate {} {
    variable scratch
    variable low_copy
    variable low_vbn
    variable low_parts
    variable step_from
    variable step_top
    variable step_to
    set folder [file join $scratch low_hand]
    file mkdir $folder
    set netlist [extracted $folder]
    set supply $keeper::supply
    set figures {}

    # start level
    set log [keeper::simulate [low_deck $netlist $low_vbn high "" \
        "op\nprint v(xd.dh)"] $folder start]
    set start [lindex [printed $log v(xd.dh)] 0]

    # 90 % level
    set level [expr {$keeper::high * $supply}]
    set log [keeper::simulate [low_deck $netlist $low_vbn 0 0 \
        "dc vhold 0 $supply 1m\nmeas dc v90 when v(yh)=$level fall=1"] $folder v90]
    set v90 [lindex [printed $log v90] 0]
    set rise [expr {$v90 - $start}]

    # net current at the middles of the parts of the rise
    set analysis ""
    set levels {}
    for {set part 0} {$part < $low_parts} {incr part} {
        set at [expr {$start + ($part + 0.5) * $rise / $low_parts}]
        lappend levels $at
        append analysis "alter vhold dc = $at\nop\nprint i(vhold)\n"
    }
    set log [keeper::simulate [low_deck $netlist $low_vbn 0 $start $analysis] $folder currents]
    set currents [printed $log i(vhold)]
    if {[llength $currents] != $low_parts} {
        error "[llength $currents] currents in $log, not $low_parts"
    }
    set current [expr {[tcl::mathop::+ {*}$currents] / $low_parts}]

    # charge step
    # The leakage that flows in through the window is taken at its end and
    # added, and Gear is used because the trapezoidal rule rings in the
    # source's current after the step.
    set log [keeper::simulate [low_deck $netlist $low_vbn 0 \
        "pwl(0 $start $step_from $start $step_top $v90 $step_to $v90)" \
        "option method=gear\ntran 10p $step_to 0 10p\nmeas tran q integ i(vhold) from=$step_from to=$step_to\nmeas tran i_end find i(vhold) at=$step_to"] \
        $folder step]
    set charge [expr {-[lindex [printed $log q] 0] \
        + [lindex [printed $log i_end] 0] * ($step_to - $step_from)}]
    set capacitance [expr {$charge / $rise}]
    set hand [expr {$capacitance * $rise / $current}]

    # bench figure
    set log [keeper::simulate [keeper::deck $netlist $low_vbn] $folder \
        keeper_[keeper::vbn_name $low_vbn]]
    set bench [expr {[dict get [keeper::low_holds [keeper::measures $log]] $low_copy] * 1e-9}]

    return [dict create start $start v90 $v90 rise $rise levels $levels \
        currents $currents current $current charge $charge \
        capacitance $capacitance wiring [wiring $netlist] \
        hand $hand bench $bench ratio [expr {$bench / $hand}]]
}

# The bench's low hold against the hand figure: "ok", or both figures.
proc kt::low_check {} {
    set figures [low_estimate]
    set ratio [dict get $figures ratio]
    if {$ratio < 0.67 || $ratio > 1.5} {
        return [format "low hold %.1f ns against %.1f ns from the hand calculation\
            (C %.2f fF, dV %.3f V, I %.2f nA)" \
            [expr {[dict get $figures bench] * 1e9}] [expr {[dict get $figures hand] * 1e9}] \
            [expr {[dict get $figures capacitance] * 1e15}] [dict get $figures rise] \
            [expr {[dict get $figures current] * 1e9}]]
    }
    return ok
}

test keeper-low-hand {low hold of D4XOR2's Y_H (lh_hl, VBN 0) against C * dV / I} -body {
    kt::low_check
} -result ok

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $kt::scratch
}
cleanupTests
