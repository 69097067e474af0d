# ----------------------------------------------------------------------
# keeper.tcl   Keeper hold of DRXOR2_CK and D4XOR2 at the leakage corner
# ----------------------------------------------------------------------

namespace eval keeper {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable template [file join $root benches keeper.sp]

    # supply, and VBN points with the reverse bias point last
    variable supply          1.32
    variable vbns            {0 0.4 -0.25}

    # The hold takes at least this many steps, so the largest step is
    # hold / steps.
    variable hold            1e-6
    variable steps           2000

    # edges of A, B and CK, and the rails' null in the low-hold copies
    variable valid_time      1e-9
    variable evaluation_time 3e-9
    variable null_time       4e-9
    variable edge            50e-12

    # A held node has reached its start level at 90 % of the supply, and
    # the other node of its copy must have discharged below 10 %.
    variable high            0.9
    variable low             0.1

    # copy of the deck, cell, held node, and the node that discharges
    variable copies {
        d4_hh D4XOR2    dh dl
        d4_ll D4XOR2    dh dl
        d4_hl D4XOR2    dl dh
        d4_lh D4XOR2    dl dh
        dr_hh DRXOR2_CK dh dl
        dr_ll DRXOR2_CK dh dl
        dr_hl DRXOR2_CK dl dh
        dr_lh DRXOR2_CK dl dh
    }

    # low-hold copy, cell, held output, and the output that stays low
    variable holds {
        lh_hl D4XOR2    Y_H Y_L
        lh_lh D4XOR2    Y_H Y_L
        lh_hh D4XOR2    Y_L Y_H
        lh_ll D4XOR2    Y_L Y_H
        ck_hl DRXOR2_CK Y_H Y_L
        ck_lh DRXOR2_CK Y_H Y_L
        ck_hh DRXOR2_CK Y_L Y_H
        ck_ll DRXOR2_CK Y_L Y_H
    }
}

proc keeper::fail {message} {
    return -code error -errorcode {KEEPER} "keeper: $message"
}

# A value in volts as the deck writes it, and the figure's name for it, as
# 0 -> vbn0, 0.4 -> vbn400, -0.25 -> vbnm250 (millivolts, m for minus).
proc keeper::vbn_name {vbn} {
    set millivolts [expr {round($vbn * 1000)}]
    if {$millivolts < 0} {
        return vbnm[expr {-$millivolts}]
    }
    return vbn$millivolts
}

# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

# The deck text for one VBN, from the template, with the cells of the
# netlist and a hold of the given length in seconds.
proc keeper::deck {netlist vbn {length ""}} {
    variable template
    variable hold
    variable steps
    variable valid_time
    variable evaluation_time
    variable null_time
    variable edge
    variable copies
    variable supply
    variable high
    if {$length eq ""} {
        set length $hold
    }
    if {![file isfile $netlist]} {
        fail "no netlist $netlist"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set handle [open $netlist r]
    set cells [read $handle]
    close $handle
    foreach cell [lsort -unique [lmap {copy cell held other} $copies {set cell}]] {
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $cells]} {
            fail "netlist $netlist has no subcircuit $cell"
        }
    }

    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set handle [open $template r]
    set text [read $handle]
    close $handle
    set end [expr {$evaluation_time + $length}]
    set fields [list \
        @VBN@         $vbn \
        @SUPPLY@      $supply \
        @MODELS@      [file join $kit models cornerMOSlv.lib] \
        @OSDI@        [file join $kit osdi] \
        @NETLIST@     [file normalize $netlist] \
        @T_VALID@     [format %g $valid_time] \
        @T_VALID_TOP@ [format %g [expr {$valid_time + $edge}]] \
        @T_EVAL@      [format %g $evaluation_time] \
        @T_EVAL_TOP@  [format %g [expr {$evaluation_time + $edge}]] \
        @T_NULL@      [format %g $null_time] \
        @T_NULL_TOP@  [format %g [expr {$null_time + $edge}]] \
        @HALF@        [format %g [expr {0.5 * $supply}]] \
        @HELD@        [format %g [expr {$high * $supply}]] \
        @T_END@       [format %g $end] \
        @T_STOP@      [format %g [expr {$end + $edge}]] \
        @TMAX@        [format %g [expr {$length / $steps}]] \
        @STEPS@       $steps]
    set text [string map $fields $text]
    if {[regexp {@[A-Z_]+@} $text field]} {
        fail "template $template has an unknown field $field"
    }
    return $text
}

# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------

# Writes NAME.sp in the folder, runs ngspice in one thread on it into
# NAME.log, and returns the log's path. A run that ngspice ends with an
# error, or whose log holds one, fails.
proc keeper::simulate {text folder name} {
    set deck [file join $folder $name.sp]
    set log  [file join $folder $name.log]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    file delete -force $log
    set status [catch {
        exec env OMP_NUM_THREADS=1 ngspice -b -n $deck >& $log </dev/null
    } message]
    if {$status} {
        fail "ngspice failed on $deck ($message), see $log"
    }
    if {![file isfile $log]} {
        fail "ngspice wrote no output for $deck"
    }
    set handle [open $log r]
    set output [read $handle]
    close $handle
    set pattern {^\s*(Error|ERROR|Fatal|FATAL)\y|simulation\(s\) aborted|Timestep too small|Unable to open|no such command}
    if {[regexp -line $pattern $output line]} {
        fail "ngspice reported '[string trim $line]' for $deck, see $log"
    }
    return $log
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

# The measures of an ngspice log as a dict {NAME value ...}. A missing
# log, and a measure that is absent, failed or not a number, fail.
proc keeper::measures {log} {
    variable copies
    variable holds
    if {![file isfile $log]} {
        fail "no ngspice output $log"
    }
    set handle [open $log r]
    set output [read $handle]
    close $handle
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    set names {}
    foreach {copy cell held other} $copies {
        foreach part {start low other} {
            lappend names ${copy}_$part
        }
    }
    lappend names lh_null lh_end
    foreach {copy cell held other} $holds {
        foreach part {before other fall} {
            lappend names ${copy}_$part
        }
    }
    set values {}
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "measure $name is missing from $log"
        }
        set value [dict get $found $name]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]{1,2})?$} $value]} {
            fail "measure $name reads '$value' in $log"
        }
        dict set values $name $value
    }
    return $values
}

# The droop of the held node of every copy, in mV, as a dict {COPY mV}.
# A held node that never reached its start level, or whose other node
# never discharged (the copy did not evaluate), gives no droop and fails.
proc keeper::droops {values} {
    variable copies
    variable supply
    variable high
    variable low
    set droops {}
    foreach {copy cell held other} $copies {
        set start [dict get $values ${copy}_start]
        set least [dict get $values ${copy}_low]
        set rest  [dict get $values ${copy}_other]
        if {$start < $high * $supply} {
            fail "$cell $held of copy $copy never reached its start level\
                ([format %.3f $start] V at the start of the hold, not\
                [format %.3f [expr {$high * $supply}]] V), so it has no droop"
        }
        if {$least > $start} {
            fail "$cell $held of copy $copy reads a lowest level\
                ([format %.4f $least] V) above its start ([format %.4f $start] V)"
        }
        if {$rest > $low * $supply} {
            fail "$cell $other of copy $copy did not discharge\
                ([format %.3f $rest] V at the end of the hold), so the copy did not evaluate"
        }
        dict set droops $copy [expr {($start - $least) * 1000.0}]
    }
    return $droops
}

# Each node's figure, the worse of its two copies, as {NAME mV} with names
# such as d4xor2_dh_vbn0_mv.
proc keeper::nodes {droops vbn} {
    variable copies
    set figures {}
    foreach {copy cell held other} $copies {
        set name [string tolower $cell]_${held}_[vbn_name $vbn]_mv
        set value [dict get $droops $copy]
        if {![dict exists $figures $name] || $value > [dict get $figures $name]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# The low hold of every low-hold copy, in ns, as a dict {COPY ns}. It runs
# from the rails' null to the held output's fall through 90 % of the
# supply, and a fall past the window's end reads the window's length. A
# copy whose held output had not evaluated, or whose other output rose,
# fails.
proc keeper::low_holds {values} {
    variable holds
    variable supply
    variable high
    variable low
    set null [dict get $values lh_null]
    set end  [dict get $values lh_end]
    if {$end <= $null} {
        fail "the low hold's window ends ($end s) before the rails' null ($null s)"
    }
    set times {}
    foreach {copy cell held other} $holds {
        set before [dict get $values ${copy}_before]
        set rest   [dict get $values ${copy}_other]
        set fall   [dict get $values ${copy}_fall]
        if {$before < $high * $supply} {
            fail "$cell $held of low-hold copy $copy never evaluated\
                ([format %.3f $before] V just before the rails' null, not\
                [format %.3f [expr {$high * $supply}]] V), so it has no low hold"
        }
        if {$rest > $low * $supply} {
            fail "$cell $other of low-hold copy $copy did not stay low\
                ([format %.3f $rest] V at most, not [format %.3f [expr {$low * $supply}]] V),\
                so the copy did not evaluate one output alone"
        }
        if {$fall > $end} {
            set fall $end
        }
        dict set times $copy [expr {($fall - $null) * 1e9}]
    }
    return $times
}

# Each held output's low hold, the shorter of its two copies, as {NAME ns}
# with names such as d4xor2_yh_low_hold_vbn0_ns.
proc keeper::outputs {times vbn} {
    variable holds
    set figures {}
    foreach {copy cell held other} $holds {
        set name [string tolower $cell]_[string tolower [string map {_ ""} $held]]_low_hold_[vbn_name $vbn]_ns
        set value [dict get $times $copy]
        if {![dict exists $figures $name] || $value < [dict get $figures $name]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# The figures of one cell, by the start of their names.
proc keeper::of_cell {figures cell} {
    dict filter $figures key [string tolower $cell]_*
}

# The smallest value of a dict of figures.
proc keeper::least {figures} {
    if {[dict size $figures] == 0} {
        fail "no low hold to take the least of"
    }
    tcl::mathfunc::min {*}[dict values $figures]
}

# The largest value of a dict of figures.
proc keeper::worst {figures} {
    if {[dict size $figures] == 0} {
        fail "no droop to take the worst of"
    }
    tcl::mathfunc::max {*}[dict values $figures]
}

# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

proc keeper::main {} {
    variable vbns
    foreach name {SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set (the bench runs under signoff)"
        }
    }
    set netlist $::env(SIGNOFF_NETLIST)
    set folder  $::env(SIGNOFF_DIR)
    file mkdir $folder
    set figures {}
    set holding {}
    foreach vbn $vbns {
        set name keeper_[vbn_name $vbn]
        set values [measures [simulate [deck $netlist $vbn] $folder $name]]
        set figures [dict merge $figures [nodes [droops $values] $vbn]]
        set holding [dict merge $holding [outputs [low_holds $values] $vbn]]
    }
    dict for {name value} $figures {
        puts [format "%s = %.3f" $name $value]
    }
    puts [format "droop_mv = %.3f" [worst $figures]]
    dict for {name value} $holding {
        puts [format "%s = %.3f" $name $value]
    }
    puts [format "low_hold_ns = %.3f" [least [of_cell $holding D4XOR2]]]
    puts [format "ck_hold_ns = %.3f" [least [of_cell $holding DRXOR2_CK]]]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch keeper::main message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
