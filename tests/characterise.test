# ----------------------------------------------------------------------
# characterise.test   Side states, run limits and figures of the characteriser
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $helpers::root char characterise.tcl]

namespace eval characteriser {
    variable cases   tests/cases/characterise
    variable cells   tests/cases/characterise/cells.tcl
    variable fixture tests/fixtures/sg13g2_inv_1_typ.txt
    # A folder of each run's own, so that two runs at once do not meet;
    # it is removed when every test passed.
    variable out     [file join $helpers::root build tests characterise [pid]]
    variable runs    [dict create]

    # RCSWITCH values, in ohm, F and W
    variable resistance 1e3
    variable output_cap 100e-15
    variable added_cap  900e-15
    variable input_cap  2e-15
    variable leakage    1e-6
}

# ----------------------------------------------------------------------
# Procedures
# ----------------------------------------------------------------------

proc characteriser::characterise {args} {
    return [helpers::run [info nameofexecutable] char/characterise.tcl {*}$args]
}

proc characteriser::result {folder} {
    return [char::read_text [file join $folder result.tcl]]
}

# An arc of RCSWITCH on its own netlist at tt_vbn0, run once and kept
# for every test that reads it.
proc characteriser::rc {arc} {
    variable cases
    variable cells
    variable out
    variable runs
    if {![dict exists $runs $arc]} {
        set folder [file join $out RCSWITCH $arc]
        lassign [characterise RCSWITCH tt_vbn0 $arc --netlist $cases/rcswitch.spice \
            --cells $cells --out $folder] code output
        if {$code} {
            error "RCSWITCH $arc failed: $output"
        }
        dict set runs $arc [result $folder]
    }
    return [dict get $runs $arc]
}

# Exit status and message lines of a run that must fail.
proc characteriser::refused {args} {
    variable out
    lassign [characterise {*}$args --out [file join $out refused]] code output
    return [list $code [helpers::lines $output "characterise:"]]
}

# A deck from the char:: lines of one table point.  The input rises
# through 50 % at 1.01 ns; the output leaves vdd at 1.2 ns and falls
# through 50 % at 1.2005 ns and 20 % at 1.20065 ns, so a run to
# 1.2007 ns holds all three levels.
proc characteriser::crossing {name stop until} {
    variable out
    set arc    {related A output Y edge fall input_edge rise}
    set cell   {supplies {VDD VSS}}
    set corner {vdd 1.2}
    set edge   1e-9

    set lines {}
    lappend lines "output crossing at the end of the run"
    lappend lines "vvdd vdd 0 1.2"
    lappend lines "va   a   0 pwl(0 0 1n 0 1.02n 1.2)"
    lappend lines "vy   y   0 pwl(0 1.2 1.2n 1.2 1.2006n 0.48 1.2007n 0)"
    lappend lines .control
    lappend lines "tran 1p $stop 0 1p"
    lappend lines {*}[char::measures $arc $cell $corner $edge $until]
    lappend lines "let span = [char::number [expr {$stop - $edge}]]"
    lappend lines "let step = 1e-12"
    lappend lines [char::echo_point table 0 0 0]
    lappend lines .endc .end

    set folder [file join $out crossing $name]
    file mkdir $folder
    return [list $folder [join $lines \n]\n]
}

# Rows of the kit's tables from the fixture, by name.
proc characteriser::kit_rows {} {
    variable fixture
    set rows [dict create]
    foreach line [split [char::read_text $fixture] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\w+)\s+"([^"]+)"$} $line -> name values]} {
            error "$fixture: unread line '$line'"
        }
        dict set rows $name [lmap value [split $values ,] {string trim $value}]
    }
    foreach name {index_1 index_2 cell_rise cell_fall rise_transition fall_transition} {
        if {![dict exists $rows $name]} {
            error "$fixture: no $name row"
        }
    }
    return $rows
}

# ----------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------

file delete -force $characteriser::out
file mkdir $characteriser::out

# ----------------------------------------------------------------------
# Side-state choice
# ----------------------------------------------------------------------

# RCSWITCH with S high is about ten times slower than with S low; its
# two arcs list the S-low and S-high states in the two orders.  The
# S-high totals (about 2.3 ns) sort below the S-low ones (about 0.36 ns)
# as text, so a choice by string order would also fail.
proc characteriser::choice {arc} {
    set result [rc $arc]
    set chosen [dict get $result chosen]
    set other  [expr {1 - $chosen}]
    set found  [dict create]
    foreach entry [dict get $result search] {
        lassign $entry state slew load delay
        dict set found [list $slew $load] $state $delay
    }
    set slower {}
    dict for {point delays} $found {
        lappend slower [expr {[dict get $delays $chosen] > 2 * [dict get $delays $other]}]
    }
    return [list $chosen [dict get $result state] $slower]
}

test characterise-state-low-first {the slow S-high state is chosen when listed second} -body {
    characteriser::choice A.Y.fall.low_first
} -result {1 01 {1 1 1}}

test characterise-state-high-first {the slow S-high state is chosen when listed first} -body {
    characteriser::choice A.Y.fall.high_first
} -result {0 01 {1 1 1}}

# ----------------------------------------------------------------------
# Crossing at the end of a run
# ----------------------------------------------------------------------

# The delay is 1.2005 ns less 1.01 ns.
proc characteriser::crossing_delay {name stop until} {
    lassign [crossing $name $stop $until] folder deck
    set entry [lindex [char::results [char::simulate $folder $deck]] 0]
    set delay [dict get $entry delay]
    return [expr {abs($delay / 190.5e-12 - 1) < 1e-3 ? "ok" : "delay $delay s"}]
}

# The 20 % level lies past the end as well, so the log is read for the
# delay's own failure.
proc characteriser::crossing_past {stop} {
    lassign [crossing past $stop end] folder deck
    set status [catch {char::simulate $folder $deck} message]
    set log [char::read_text [file join $folder deck.out]]
    return [list $status [string match "characterise: ngspice reported *" $message] \
        [regexp -line {^\s*meas tran delay .* failed!} $log]]
}

# The search runs give the window's end as a time, the table runs
# integrate to the end of the run; both must hold a crossing 0.2 ps
# inside.
test characterise-crossing-inside-search {a crossing 0.2 ps before the end gives the delay (search window)} -body {
    characteriser::crossing_delay search 1.2007e-9 1.2007e-9
} -result ok

test characterise-crossing-inside-table {a crossing 0.2 ps before the end gives the delay (table window)} -body {
    characteriser::crossing_delay table 1.2007e-9 end
} -result ok

test characterise-crossing-past {a crossing 0.2 ps past the end fails the run} -body {
    characteriser::crossing_past 1.2003e-9
} -result {1 1 1}

# ----------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------

test characterise-netlist-missing {a missing netlist fails} -body {
    characteriser::refused RCSWITCH tt_vbn0 A.Y.fall.low_first --cells $characteriser::cells \
        --netlist build/tests/characterise/ABSENT.spice
} -result {1 {{characterise: build/tests/characterise/ABSENT.spice: no such file}}}

test characterise-netlist-no-cell {a netlist without the subcircuit fails} -body {
    characteriser::refused RCSWITCH tt_vbn0 A.Y.fall.low_first --cells $characteriser::cells \
        --netlist $characteriser::cases/nocell.spice
} -result {1 {{characterise: tests/cases/characterise/nocell.spice: no subcircuit RCSWITCH}}}

test characterise-netlist-ports {a subcircuit with the wrong ports fails} -body {
    characteriser::refused RCSWITCH tt_vbn0 A.Y.fall.low_first --cells $characteriser::cells \
        --netlist $characteriser::cases/ports.spice
} -result {1 {{characterise: tests/cases/characterise/ports.spice: RCSWITCH has ports 'S A Y VDD VSS', expected 'A S Y VDD VSS VBN'}}}

test characterise-netlist-cut {a netlist cut off inside a device line fails in ngspice} -body {
    characteriser::refused RCSWITCH tt_vbn0 A.Y.fall.low_first --cells $characteriser::cells \
        --netlist $characteriser::cases/cut.spice
} -match glob -result {1 {{characterise: ngspice failed in *}}}

test characterise-arc-unknown {an arc the cell does not have fails} -body {
    characteriser::refused RCSWITCH tt_vbn0 A.Y.rise --cells $characteriser::cells \
        --netlist $characteriser::cases/rcswitch.spice
} -result {1 {{characterise: RCSWITCH has no arc A.Y.rise (it has: A.Y.fall.low_first A.Y.fall.high_first)}}}

test characterise-corner-unknown {a corner the limits file does not hold fails} -body {
    characteriser::refused RCSWITCH nocorner A.Y.fall.low_first --cells $characteriser::cells \
        --netlist $characteriser::cases/rcswitch.spice
} -match glob -result {1 {{characterise: *signoff/ipdex.limits.toml: no corner nocorner}}}

test characterise-cell-unknown {a cell the cells file does not define fails} -body {
    characteriser::refused NOCELL tt_vbn0 A.Y.fall.low_first --cells $characteriser::cells \
        --netlist $characteriser::cases/rcswitch.spice
} -result {1 {{characterise: no cell NOCELL in tests/cases/characterise/cells.tcl}}}

# ----------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------

# A figure of the S-high state at the smallest slew and load against a
# hand value, within a share of it or a floor.
proc characteriser::hand {figure expected share {floor 0.0}} {
    set result [rc A.Y.fall.low_first]
    set value  [dict get $result $figure]
    if {$figure in {delay transition energy}} {
        set value [lindex $value 0 0]
    } elseif {$figure eq "leakage"} {
        set value [lindex $value 1]
    }
    if {abs($value - $expected) > max($share * abs($expected), $floor)} {
        return "$figure [char::number $value], expected [char::number $expected]"
    }
    return ok
}

# RC of the S-high state at the smallest load (1 fF)
proc characteriser::tau {} {
    variable resistance
    variable output_cap
    variable added_cap
    set load [lindex [dict get [rc A.Y.fall.low_first] loads] 0]
    return [expr {$resistance * ($output_cap + $added_cap + $load)}]
}

# At the smallest slew (20 ps) Y is an RC stage of 1 kOhm into 1001 fF
# driven by a 33 ps ramp.  The ramp shifts Y by half its length, which
# the trigger at the input's 50 % point takes out again, so the delay
# is R C ln 2 and the 80-20 % fall R C ln 4.  The bands of 2 % catch a
# factor of 2, and a delay from the start of the ramp (16.7 ps, 2.4 %)
# as well.
test characterise-hand-delay {the S-high delay is R C ln 2} -body {
    characteriser::hand delay [expr {[characteriser::tau] * log(2)}] 0.02
} -result ok

test characterise-hand-transition {the S-high 80-20 % fall is R C ln 4} -body {
    characteriser::hand transition [expr {[characteriser::tau] * log(4)}] 0.02
} -result ok

test characterise-hand-capacitance {the input capacitance is the 2 fF on A} -body {
    characteriser::hand capacitance $characteriser::input_cap 0.05
} -result ok

# 1.2 V across 1.44 MOhm, in the state !A&S
test characterise-hand-leakage {the leakage is the 1 uW of the VDD resistor} -body {
    list [lindex [dict get [characteriser::rc A.Y.fall.low_first] leakage] 0] \
        [characteriser::hand leakage $characteriser::leakage 0.01]
} -result {!A&S ok}

# Only the leaking resistor draws from VDD while Y falls, so the energy
# is what is left after the leakage over the window comes off.  That
# leakage is about 6 fJ (1 uW over 5.7 ns); taken off twice or not at
# all, it would leave 6 fJ, against a band of 0.01 fJ.
test characterise-hand-energy {the fall energy is the supply's draw less its leakage} -body {
    characteriser::hand energy 0.0 0.0 1e-17
} -result ok

# ----------------------------------------------------------------------
# Fast output under a slow input
# ----------------------------------------------------------------------

# The characteriser's own deck with one table point left and its
# largest time step set, so that point's figures come from the same
# state and window at a finer step.
proc characteriser::one_point {deck point step} {
    set kept  {}
    set block {}
    set table 0
    set found 0
    foreach line [split $deck \n] {
        if {!$table} {
            lappend kept $line
            set table [string match {echo "chosen *} $line]
            continue
        }
        if {[string match {alterparam hold =*} $line]} {
            set table 0
            lappend kept $line
            continue
        }
        lappend block $line
        if {[regexp {^echo "result table chosen (\d+) (\d+) } $line -> slew load]} {
            if {[list $slew $load] eq $point} {
                set steps [lsearch -all -exact $block {tran 1p $stop 0 $tmax}]
                if {[llength $steps] != 1} {
                    error "table point $point has [llength $steps] tran lines"
                }
                lset block [lindex $steps 0] "tran 1p \$stop 0 $step"
                lappend kept {*}$block
                incr found
            }
            set block {}
        }
    }
    if {$found != 1} {
        error "the deck holds table point $point $found times"
    }
    return [join $kept \n]
}

# The transition of DRXOR2_CK B_L to Y_L at tt_vbn0 at 1 ns slew and
# 1 fF, from the characteriser and from its deck run at a 1 ps step,
# within the specification's 5 % or 2 ps.
proc characteriser::slow_input {} {
    variable out
    set point  {4 0}
    set folder [file join $out DRXOR2_CK B_L.Y_L.rise]
    lassign [characterise DRXOR2_CK tt_vbn0 B_L.Y_L.rise --out $folder] code output
    if {$code} {
        return "DRXOR2_CK B_L.Y_L.rise failed: $output"
    }
    set found [lindex [dict get [result $folder] transition] {*}$point]

    set reference [file join $out DRXOR2_CK reference]
    file mkdir $reference
    set deck [one_point [char::read_text [file join $folder deck.sp]] $point 1e-12]
    set entries [char::results [char::simulate $reference $deck]]
    set entry [lsearch -inline -index 1 [lmap entry $entries {
        list $entry [dict get $entry kind]
    }] table]
    set expected [expr {[dict get [lindex $entry 0] at_high] - [dict get [lindex $entry 0] at_low]}]

    if {abs($found - $expected) > max(0.05 * $expected, 2e-12)} {
        return [format "transition %.2f ps, %.2f ps at a 1 ps step" \
            [expr {$found * 1e12}] [expr {$expected * 1e12}]]
    }
    return ok
}

test characterise-slow-input {an evaluation edge under a 1 ns input slew keeps its transition} -body {
    characteriser::slow_input
} -result ok

# ----------------------------------------------------------------------
# Kit comparison
# ----------------------------------------------------------------------

# sg13g2_inv_1 at tt_vbn0 on its extracted netlist against the kit's
# typical tables, over the first five index points of each axis.  The
# fixture holds the kit's first row, at the fastest slew.
#
# At the fastest slew (18.6 ps) and the three largest of those loads
# (39, 64.8 and 108 fF) our delays lie 1.3 % to 4.5 % below the kit's
# and our transitions within 0.6 % of them; elsewhere in the 5 by 5
# grid, at the smallest load and the slower slews, they differ by up to
# 18 %.  At those three points the kit's rise and fall differ by 20 %
# to 23 % in delay and by 34 % in transition, over twice the tolerance
# of 8 %, so a swapped edge fails as well as a factor of 2.  The test
# checks that spread again from the fixture.
proc characteriser::kit_comparison {} {
    variable out
    set tolerance 0.08
    set row       0
    set columns   {2 3 4}
    set kit       [kit_rows]
    set folder    [file join $out kit]
    set tables    [dict create]

    lassign [helpers::run signoff extract --to $folder --out $folder/signoff \
        signoff/ipdex.toml sg13g2_inv_1] code output
    if {$code} {
        return "extraction failed: $output"
    }
    set slews [lmap value [lrange [dict get $kit index_1] 0 4] {char::number [expr {$value * 1e-9}]}]
    set loads [lmap value [lrange [dict get $kit index_2] 0 4] {char::number [expr {$value * 1e-12}]}]
    foreach edge {rise fall} {
        set arc A.Y.$edge
        lassign [characterise sg13g2_inv_1 tt_vbn0 $arc \
            --netlist $folder/sg13g2_inv_1.spice --out $folder/$arc \
            --slews $slews --loads $loads] code output
        if {$code} {
            return "sg13g2_inv_1 $arc failed: $output"
        }
        dict set tables $edge [result $folder/$arc]
    }

    set misses {}
    foreach column $columns {
        set point [list $row $column]
        foreach {rise fall} {cell_rise cell_fall rise_transition fall_transition} {
            set high [lindex [dict get $kit $rise] $column]
            set low  [lindex [dict get $kit $fall] $column]
            if {abs($high - $low) / min($high, $low) < 2 * $tolerance} {
                lappend misses "$rise and $fall at $point differ by less than twice the tolerance"
            }
        }
        foreach {table edge figure} {
            cell_rise       rise delay
            rise_transition rise transition
            cell_fall       fall delay
            fall_transition fall transition
        } {
            set ours   [expr {[lindex [dict get $tables $edge $figure] $row $column] * 1e9}]
            set theirs [lindex [dict get $kit $table] $column]
            if {abs($ours / $theirs - 1) > $tolerance} {
                lappend misses [format "%s at %s: ours %.4g ns, kit %.4g ns" \
                    $table $point $ours $theirs]
            }
        }
    }
    return $misses
}

test characterise-kit-inv {sg13g2_inv_1 tables against the kit's at three points} -body {
    characteriser::kit_comparison
} -result {}

# ----------------------------------------------------------------------
# Clean-up
# ----------------------------------------------------------------------

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $characteriser::out
}
cleanupTests
