# ----------------------------------------------------------------------
# summary.tcl   Datasheet timing figures from the arc results
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] characterise.tcl]

namespace eval summary {
    variable cells      {INVBB_1 INVBB_4 TIEBB DRXOR2_CK D4XOR2}
    variable fanout     4
    variable iterations 20
    variable folder     [file join $::char::root build char]
}

proc summary::fail {message} {
    return -code error -errorcode {SUMMARY} "summary: $message"
}

# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

# The segment of an axis that holds a value, and the share along it;
# past either end the end segment is extended.
proc summary::segment {axis value} {
    set last [expr {[llength $axis] - 2}]
    set index 0
    while {$index < $last && $value > [lindex $axis [expr {$index + 1}]]} {
        incr index
    }
    set low  [lindex $axis $index]
    set high [lindex $axis [expr {$index + 1}]]
    return [list $index [expr {($value - $low) / double($high - $low)}]]
}

# Bilinear lookup of a table of rows by slew, columns by load, as a
# Liberty reader interpolates.
proc summary::lookup {table slews loads slew load} {
    lassign [segment $slews $slew] row across
    lassign [segment $loads $load] column along
    set a [lindex $table $row $column]
    set b [lindex $table $row [expr {$column + 1}]]
    set c [lindex $table [expr {$row + 1}] $column]
    set d [lindex $table [expr {$row + 1}] [expr {$column + 1}]]
    set top    [expr {$a + ($b - $a) * $along}]
    set bottom [expr {$c + ($d - $c) * $along}]
    return [expr {$top + ($bottom - $top) * $across}]
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

proc summary::results {corner name} {
    variable folder
    set cell [char::cell $name]
    set found {}
    foreach arc [char::arcs $cell] {
        set path [file join $folder $corner $name $arc result.tcl]
        set result [char::read_text $path]
        if {[catch {dict get $result arc} found_arc] || $found_arc ne $arc} {
            fail "$path is not the result of $name $arc"
        }
        lappend found $result
    }
    return $found
}

# The fan-out-of-four point of one arc: the load is four inputs of the
# related pin's kind, and the input edge comes from a like stage, so its
# slew is the output slew of the partner arc, the one whose output edge
# is this arc's input edge (the arc itself where the two edges agree).
# The two slews are found together by repeated lookup.
proc summary::fanout_point {result partner capacitance} {
    variable fanout
    variable iterations
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    set load  [expr {$fanout * $capacitance}]
    set slew  [lindex $slews 0]
    set other [lindex $slews 0]
    for {set count 0} {$count < $iterations} {incr count} {
        set next_other [lookup [dict get $result transition] $slews $loads $slew $load]
        set next [lookup [dict get $partner transition] $slews $loads $next_other $load]
        if {abs($next - $slew) < 1e-15 && abs($next_other - $other) < 1e-15} {
            break
        }
        set slew  $next
        set other $next_other
    }
    if {$count == $iterations} {
        fail "[dict get $result cell] [dict get $result arc]: the slew did not settle"
    }
    return [dict create load $load slew $slew \
        delay  [lookup [dict get $result delay]  $slews $loads $slew $load] \
        energy [lookup [dict get $result energy] $slews $loads $slew $load]]
}

# The edge of the related pin at the arc's edge: it rises where the
# pin was low in the last vector before it.
proc summary::input_edge {cell result} {
    set index [lsearch -exact [dict get $cell inputs] [dict get $result related]]
    set before [string index [lindex [dict get $result state] end] $index]
    return [expr {$before eq "0" ? "rise" : "fall"}]
}

# The arc that drives a like stage's input: the same related pin and
# condition where one exists with the wanted output edge, else the
# arc itself.
proc summary::partner {found result edge} {
    if {[dict get $result edge] eq $edge} {
        return $result
    }
    foreach other $found {
        if {[dict get $other arc] ne "leakage" && [dict get $other edge] eq $edge
                && [dict get $other related] eq [dict get $result related]
                && [dict get $other when] eq [dict get $result when]} {
            return $other
        }
    }
    fail "[dict get $result cell] [dict get $result arc]: no arc makes a $edge output for its input"
}

# The point of the largest delay; of two equal, the first.
proc summary::slowest {points} {
    if {$points eq ""} {
        fail "no points to choose the slowest of"
    }
    set worst [lindex $points 0]
    foreach point [lrange $points 1 end] {
        if {[dict get $point delay] > [dict get $worst delay]} {
            set worst $point
        }
    }
    return $worst
}

# Per cell: the range of input capacitance, the slowest fan-out-of-four
# delay over the arcs that raise an output and over those that lower
# one, the mean internal energy per output transition at those points,
# and the mean leakage over the states measured.
proc summary::cell {corner name} {
    set cell  [char::cell $name]
    set found [results $corner $name]
    set capacitances [dict create]
    foreach result $found {
        if {[dict get $result arc] ne "leakage"} {
            dict lappend capacitances [dict get $result related] [dict get $result capacitance]
        }
    }
    set points [dict create]
    set energy {}
    set leaks  [dict create]
    foreach result $found {
        foreach {state power} [dict get $result leakage] {
            dict lappend leaks $state $power
        }
        if {[dict get $result arc] eq "leakage"} {
            continue
        }
        set own [char::median [dict get $capacitances [dict get $result related]]]
        set partner [partner $found $result [input_edge $cell $result]]
        set point [fanout_point $result $partner $own]
        set edge [dict get $result edge]
        lappend energy [dict get $point energy]
        dict lappend points $edge [dict merge $point [dict create arc [dict get $result arc]]]
    }
    set total 0.0
    dict for {state powers} $leaks {
        set total [expr {$total + [char::median $powers]}]
    }
    set summary [dict create leakage [expr {$total / [dict size $leaks]}]]
    if {[dict size $points] > 0} {
        set values [concat {*}[dict values $capacitances]]
        dict set summary least_capacitance [tcl::mathfunc::min {*}$values]
        dict set summary most_capacitance  [tcl::mathfunc::max {*}$values]
        foreach edge {rise fall} {
            if {![dict exists $points $edge]} {
                fail "$name has no arc that makes its output $edge"
            }
            dict set summary $edge [slowest [dict get $points $edge]]
        }
        dict set summary energy [expr {[tcl::mathop::+ {*}$energy] / [llength $energy]}]
    }
    return $summary
}

proc summary::main {argv} {
    variable cells
    if {[llength $argv] == 0} {
        fail "usage: summary.tcl CORNER..."
    }
    set form "%-10s %-8s %-12s %-22s %-22s %-11s %s"
    puts [format $form Cell Corner "Input, fF" "FO4 rise, ps" "FO4 fall, ps" \
        "Energy, fJ" "Leakage, pW"]
    foreach name $cells {
        foreach corner $argv {
            set figures [cell $corner $name]
            set leakage [format %.1f [expr {[dict get $figures leakage] * 1e12}]]
            if {![dict exists $figures rise]} {
                puts [format $form $name $corner - - - - $leakage]
                continue
            }
            set delays {}
            foreach edge {rise fall} {
                lappend delays [format "%.1f (%s)" [expr {[dict get $figures $edge delay] * 1e12}] \
                    [dict get $figures $edge arc]]
            }
            puts [format $form $name $corner \
                [format "%.2f-%.2f" [expr {[dict get $figures least_capacitance] * 1e15}] \
                    [expr {[dict get $figures most_capacitance] * 1e15}]] \
                {*}$delays [format %.2f [expr {[dict get $figures energy] * 1e15}]] $leakage]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {summary::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
