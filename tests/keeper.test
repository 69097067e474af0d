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
    # A folder of each run's own, so that two runs at once do not meet;
    # it is removed when every test passed.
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
# Form: the bench's own deck runs on a copy of the schematic without the
# keeper of DRXOR2_CK's DH, and the droop between holds of 5 and 8 ns is
# compared with I_leak * 3 ns / C, because with its keeper the node sags
# less than a millivolt, as much from the precharge tail and the CK edge
# as from leakage times the keeper's resistance, which no hand figure
# pins within a factor of 2, while the difference of two holds cancels
# the 50 mV kick that CK gives the floating node through the precharge
# PMOS at the start of both.
#
# Held state: copy dr_hh (CK, A_H and B_H high, DL discharged) at VBN =
# +0.4 V, where leakage is largest and the droop stays linear (the bench
# reads 51.0, 71.6, 92.0 and 112.3 mV at holds of 5, 6, 7 and 8 ns).
#
# C of DH, from the kit's PSP model at that operating point (DH at 1.32 V,
# mos_ff, 125 C; ngspice's op values cjd, cgdol, cgsol and cgg):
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
# the leakage falls about 3 % as DH drops 70 mV: the droop runs about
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

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $kt::scratch
}
cleanupTests
