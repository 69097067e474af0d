# ----------------------------------------------------------------------
# keeper.tcl   Keeper hold of DRXOR2_CK and D4XOR2 at the leakage corner
# ----------------------------------------------------------------------

namespace eval keeper {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable template [file join $root benches keeper.sp]

    variable supply   1.32
    variable vbns     {0 0.4}
    variable hold     1e-6
    # time steps in the hold at least; the largest step is hold / steps
    variable steps    2000
    # A valid during precharge, evaluation edge, edge time
    variable t_valid  1e-9
    variable t_eval   3e-9
    variable edge     50e-12

    # A held node has reached its start level at 90 % of the supply, and
    # the other node of its copy must have discharged below 10 %.
    variable high     0.9
    variable low      0.1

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
}

proc keeper::fail {message} {
    return -code error -errorcode {KEEPER} "keeper: $message"
}

# A value in volts as the deck writes it, and the figure's name for it:
# 0 -> vbn0, 0.4 -> vbn400 (millivolts).
proc keeper::vbn_name {vbn} {
    return vbn[expr {round($vbn * 1000)}]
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
    variable t_valid
    variable t_eval
    variable edge
    variable copies
    variable supply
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
    set t_end [expr {$t_eval + $length}]
    set fields [list \
        @VBN@         $vbn \
        @SUPPLY@      $supply \
        @MODELS@      [file join $kit models cornerMOSlv.lib] \
        @OSDI@        [file join $kit osdi] \
        @NETLIST@     [file normalize $netlist] \
        @T_VALID@     [format %g $t_valid] \
        @T_VALID_TOP@ [format %g [expr {$t_valid + $edge}]] \
        @T_EVAL@      [format %g $t_eval] \
        @T_EVAL_TOP@  [format %g [expr {$t_eval + $edge}]] \
        @T_END@       [format %g $t_end] \
        @T_STOP@      [format %g [expr {$t_end + $edge}]] \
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

# The start, lowest and other-node levels of every copy, in volts, read
# from an ngspice log as a dict {COPY_start value COPY_low value ...}.
# A missing log, and a measure that is absent, failed or not a number,
# fail.
proc keeper::measures {log} {
    variable copies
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
    set values {}
    foreach {copy cell held other} $copies {
        foreach part {start low other} {
            set name ${copy}_$part
            if {![dict exists $found $name]} {
                fail "measure $name is missing from $log"
            }
            set value [dict get $found $name]
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]{1,2})?$} $value]} {
                fail "measure $name reads '$value' in $log"
            }
            dict set values $name $value
        }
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

# Each node's figure, the worse of its two copies: {NAME mV}, with names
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

# The largest value of a dict of figures.
proc keeper::worst {figures} {
    if {[dict size $figures] == 0} {
        fail "no droop to take the worst of"
    }
    set worst {}
    dict for {name value} $figures {
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    return $worst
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
    foreach vbn $vbns {
        set name keeper_[vbn_name $vbn]
        set log [simulate [deck $netlist $vbn] $folder $name]
        set figures [dict merge $figures [nodes [droops [measures $log]] $vbn]]
    }
    dict for {name value} $figures {
        puts [format "%s = %.3f" $name $value]
    }
    puts [format "droop_mv = %.3f" [worst $figures]]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch keeper::main message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
