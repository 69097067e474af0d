# ----------------------------------------------------------------------
# bench.tcl   One session per arc against one process per point
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] characterise.tcl]

namespace eval bench {
    variable name        INVBB_1
    variable corner_name tt_vbn0
    variable arc_name    A.Y.fall
    variable folder      [file join $::char::root build bench_char]
    variable netlist     [file join $::char::root build extracted INVBB_1.spice]

    # The two ways must give the same delays; a larger difference means
    # they did not run the same circuit.
    variable agreement   0.01
}

proc bench::fail {message} {
    return -code error -errorcode {BENCH} "bench-char: $message"
}

# ----------------------------------------------------------------------
# Point deck
# ----------------------------------------------------------------------

# The deck of char::deck cut down to one table point: the same circuit,
# sources and measures, with the point's slew and load as parameters,
# and the stop and the largest step that the session gave the point.
proc bench::point_deck {cell arc corner state slew load span tmax slew_index load_index} {
    variable name
    variable netlist
    set steps [char::steps_of $arc]
    set edge  [expr {$steps * $::char::step}]
    set first [lindex [dict get $arc states] 0]
    set before [dict get [char::state_params $cell $first $steps] \
        [char::level_name [dict get $arc related] [expr {$steps - 1}]]]
    dict set arc input_edge [expr {$before == 0 ? "rise" : "fall"}]

    set stop [expr {$edge + $span}]

    # circuit
    set params [list slew $slew load $load hold $::char::step setup $::char::setup_ramp]
    lappend params {*}[char::state_params $cell $state $steps]
    lappend params ramp "{slew/0.6}" edge "{$steps*hold}"
    set text [char::circuit "$name [dict get $arc name] at [dict get $corner name],\
        point $slew_index $load_index" $name $cell $corner $netlist $params]
    lappend text {*}[char::sources $cell $steps [dict get $arc related]]
    lappend text "cload [string tolower [dict get $arc output]] 0 {load}"
    lappend text [char::instance $name $cell]

    # one run
    lappend text .control
    lappend text "tran 1p [char::number $stop] 0 [char::number $tmax]"
    lappend text {*}[char::measures $arc $cell $corner [char::number $edge] end]
    lappend text "let span = [char::number $span]"
    lappend text "let step = [char::number $tmax]"
    lappend text [char::echo_point table chosen $slew_index $load_index]
    lappend text .endc
    lappend text .end
    return [join $text \n]\n
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

proc bench::main {} {
    variable name
    variable corner_name
    variable arc_name
    variable folder
    variable netlist
    variable agreement
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set cell   [char::cell $name]
    set corner [char::corner $corner_name]
    dict set corner name $corner_name
    set arc [dict get $cell arcs $arc_name]
    dict set arc name $arc_name
    char::check_netlist $netlist $name $cell
    file delete -force $folder
    file mkdir $folder

    # one session
    set session [file join $folder session]
    set start [clock milliseconds]
    if {[catch {exec [info nameofexecutable] [file join $::char::root char characterise.tcl] \
            $name $corner_name $arc_name --netlist $netlist --out $session 2>@1} message]} {
        fail "the session failed: $message"
    }
    set session_time [expr {([clock milliseconds] - $start) / 1000.0}]
    set result [char::read_text [file join $session result.tcl]]
    set windows [dict create]
    foreach entry [char::results [char::read_text [file join $session deck.out]]] {
        if {[dict get $entry kind] eq "table"} {
            dict set windows [list [dict get $entry slew] [dict get $entry load]] \
                [list [dict get $entry span] [dict get $entry step]]
        }
    }
    set state [lindex [dict get $arc states] [dict get $result chosen]]

    # one process per point
    set points [expr {[llength $::char::slews] * [llength $::char::loads]}]
    if {[dict size $windows] != $points} {
        fail "the session gave [dict size $windows] table points, expected $points"
    }
    set logs [dict create]
    set start [clock milliseconds]
    foreach slew $::char::slews slew_index {0 1 2 3 4} {
        foreach load $::char::loads load_index {0 1 2 3 4} {
            set key [list $slew_index $load_index]
            set text [point_deck $cell $arc $corner $state $slew $load \
                {*}[dict get $windows $key] $slew_index $load_index]
            set point [file join $folder points ${slew_index}_$load_index]
            file mkdir $point
            dict set logs $key [char::simulate $point $text]
        }
    }
    set process_time [expr {([clock milliseconds] - $start) / 1000.0}]

    # same delays
    set worst 0.0
    dict for {key log} $logs {
        set entry [lindex [char::results $log] 0]
        lassign $key row column
        set reference [lindex [dict get $result delay] $row $column]
        set worst [expr {max($worst, abs([dict get $entry delay] / $reference - 1))}]
    }
    if {$worst > $agreement} {
        fail [format "the two ways differ by up to %.2f %% in delay" [expr {100 * $worst}]]
    }

    set session_point [expr {$session_time / $points}]
    set process_point [expr {$process_time / $points}]
    puts [format "bench-char: %s %s %s, %d points, delays within %.3f %% of each other" \
        $name $corner_name $arc_name $points [expr {100 * $worst}]]
    puts [format "bench-char: session %.3f s per point, process %.3f s per point, ratio %.1f" \
        $session_point $process_point [expr {$process_point / $session_point}]]
}

if {[catch {bench::main} message]} {
    puts stderr $message
    exit 1
}
