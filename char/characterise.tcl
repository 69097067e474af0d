# ----------------------------------------------------------------------
# characterise.tcl   One ngspice session per cell, corner and arc
# ----------------------------------------------------------------------

namespace eval char {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable limits signoff/ipdex.limits.toml

    # table axes, in s and F
    variable slews  {20e-12 60e-12 150e-12 400e-12 1e-9}
    variable loads  {1e-15 3e-15 10e-15 30e-15 100e-15}

    # thresholds as shares of the supply
    variable delay_level 0.5
    variable slew_low    0.2
    variable slew_high   0.8

    # Each input vector of a sequence is held for one step before the
    # edge.  A state's leakage is read at the end of a far longer step,
    # since the inner nodes of the dual-rail cells take 10 us at tt to
    # settle after charge sharing.
    variable step        2e-9
    variable hold        20e-6
    variable leak_span   1e-6
    variable leak_tmax   200e-9
    variable setup_ramp  50e-12

    # The side-state search runs at three grid points with a fixed
    # window; a table point ends its window a fixed multiple of the
    # delay expected there after its input ramp.
    variable search      {{0 0} {2 2} {4 4}}
    variable search_span 20e-9
    variable search_tmax 10e-12
    variable multiple    8
    variable least_span  50e-12

    # The largest time step of a table point is the output transition
    # that the search points give at its load, over this share and
    # within the bounds.  The input ramp is a straight line and sets no
    # step of its own.
    variable tmax_share  10
    variable tmax_least  1e-12
    variable tmax_most   20e-12
}

proc char::fail {message} {
    return -code error -errorcode {CHAR} "characterise: $message"
}

proc char::read_text {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc char::number {value} {
    return [format %.6g $value]
}

# ----------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------

# The corner's process, supply, temperature and VBN from the locked
# limits file.  Only the keys of a [[corner]] table are read; any other
# line inside one fails.
proc char::corner {name {path ""}} {
    variable root
    variable limits
    if {$path eq ""} {
        set path [file join $root $limits]
    }
    set corners [dict create]
    set table  ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            set table [expr {$line eq {[[corner]]} ? $number : ""}]
            if {$table ne ""} {
                dict set corners $table [dict create]
            }
            continue
        }
        if {$table eq ""} {
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> key value]
                || [regexp {^(\w+)\s*=\s*([-+0-9.eE]+)$} $line -> key value]} {
            dict set corners $table $key $value
        } elseif {[regexp {^params\s*=\s*\{\s*vbn\s*=\s*([-+0-9.eE]+)\s*\}$} $line -> value]} {
            dict set corners $table vbn $value
        } else {
            fail "$path:$number: unread corner line '$line'"
        }
    }
    foreach table [dict keys $corners] {
        set entry [dict get $corners $table]
        if {[dict exists $entry name] && [dict get $entry name] eq $name} {
            foreach key {process vdd temp vbn} {
                if {![dict exists $entry $key]} {
                    fail "$path: corner $name has no $key"
                }
            }
            return $entry
        }
    }
    fail "$path: no corner $name"
}

# ----------------------------------------------------------------------
# Cell and arc
# ----------------------------------------------------------------------

proc char::cell {name {definitions ""}} {
    variable root
    if {$definitions eq ""} {
        set definitions [file join $root char cells.tcl]
    }
    namespace eval ::cells {}
    uplevel #0 [list source $definitions]
    if {![dict exists $::cells::table $name]} {
        fail "no cell $name in $definitions"
    }
    return [dict get $::cells::table $name]
}

proc char::arcs {cell} {
    return [dict keys [dict get $cell arcs]]
}

# The subcircuit of the cell from the netlist, which must hold it with
# the cell's ports and supplies in order.
proc char::check_netlist {path name cell} {
    set text [read_text $path]
    set ports [concat [dict get $cell ports] [dict get $cell supplies]]
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$name\\s+(.*)$" $text -> found]} {
        fail "$path: no subcircuit $name"
    }
    if {[string toupper [join $found]] ne [string toupper [join $ports]]} {
        fail "$path: $name has ports '$found', expected '$ports'"
    }
    set body [string range $text [string first $found $text] end]
    if {![regexp -nocase -line {^\s*\.ends\y} $body]} {
        fail "$path: subcircuit $name has no .ends"
    }
}

# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

proc char::level_name {pin step} {
    return level_[string tolower $pin]_$step
}

# Source lines of the inputs.  Every input steps through the vectors of
# the arc's states, one per step, with a fast ramp; the related pin then
# toggles at the edge with the table's ramp.
proc char::sources {cell steps related} {
    set lines {}
    foreach pin [dict get $cell inputs] {
        set points [list 0 "{[level_name $pin 0]*vdd}"]
        for {set index 1} {$index < $steps} {incr index} {
            lappend points "{$index*hold}" "{[level_name $pin [expr {$index - 1}]]*vdd}"
            lappend points "{$index*hold+setup}" "{[level_name $pin $index]*vdd}"
        }
        if {$pin eq $related} {
            set last [expr {$steps - 1}]
            lappend points {{edge}} "{[level_name $pin $last]*vdd}"
            lappend points {{edge+ramp}} "{(1-[level_name $pin $last])*vdd}"
        }
        lappend lines "v[string tolower $pin] [string tolower $pin] 0 pwl([join $points " "])"
    }
    return $lines
}

# Parameter settings of one state; a state with fewer vectors than the
# arc's longest holds its first vector from power-up.
proc char::state_params {cell state steps} {
    set inputs [dict get $cell inputs]
    while {[llength $state] < $steps} {
        set state [linsert $state 0 [lindex $state 0]]
    }
    set settings {}
    for {set index 0} {$index < $steps} {incr index} {
        set vector [lindex $state $index]
        if {[string length $vector] != [llength $inputs]} {
            fail "vector '$vector' does not give one level for each of '$inputs'"
        }
        foreach pin $inputs level [split $vector ""] {
            if {$level ni {0 1}} {
                fail "vector '$vector' holds a level other than 0 and 1"
            }
            lappend settings [level_name $pin $index] $level
        }
    }
    return $settings
}

proc char::steps_of {arc} {
    set steps 1
    foreach state [dict get $arc states] {
        set steps [expr {max($steps, [llength $state])}]
    }
    return $steps
}

# Measures of one run.  Names carry no index, so each run's measures
# replace the last ones'.
proc char::measures {arc cell corner edge_time stop} {
    variable delay_level
    variable slew_low
    variable slew_high
    set related [string tolower [dict get $arc related]]
    set output  [string tolower [dict get $arc output]]
    set edge    [dict get $arc edge]
    set vdd     [dict get $corner vdd]
    set input_edge [dict get $arc input_edge]

    set middle [number [expr {$delay_level * $vdd}]]
    set low    [number [expr {$slew_low * $vdd}]]
    set high   [number [expr {$slew_high * $vdd}]]

    # A window that ends with the run is integrated to its end.
    set until [expr {[string is double -strict $stop] ? " to=$stop" : ""}]
    set lines {}
    lappend lines "meas tran delay trig v($related) val=$middle $input_edge=1 td=$edge_time\
        targ v($output) val=$middle $edge=1 td=$edge_time"
    lappend lines "meas tran at_low when v($output)=$low $edge=1 td=$edge_time"
    lappend lines "meas tran at_high when v($output)=$high $edge=1 td=$edge_time"
    lappend lines "meas tran charge_vdd integ i(vvdd) from=$edge_time$until"
    lappend lines "meas tran charge_input integ i(v$related) from=$edge_time$until"
    if {"VBN" in [dict get $cell supplies]} {
        lappend lines "meas tran charge_vbn integ i(vvbn) from=$edge_time$until"
    } else {
        lappend lines "let charge_vbn = 0"
    }
    return $lines
}

proc char::echo_point {kind state slew load} {
    set text "echo \"result $kind $state $slew $load"
    foreach value {delay at_low at_high charge_vdd charge_input charge_vbn span step} {
        append text " $value \$&$value"
    }
    return "$text\""
}

# The leakage run holds each vector of the chosen state for the long
# step, and reads the supply currents over the end of each.
proc char::leakage_run {cell steps} {
    variable hold
    variable leak_span
    variable leak_tmax
    variable step
    # The leakage currents of a state are tens of pA at tt, so the
    # current tolerance is tightened for this run alone; at 1e-15 the
    # fast edges of the table runs fail to converge.  The long steps
    # ring under the trapezoidal rule, so this run integrates by Gear.
    set lines {}
    lappend lines {*}[alter [list hold $hold]]
    lappend lines reset
    lappend lines "option abstol=1e-15 method=gear"
    lappend lines "tran 1n [number [expr {$steps * $hold}]] 0 [number $leak_tmax]"
    set text "echo \"result leakage chosen 0 0"
    for {set index 0} {$index < $steps} {incr index} {
        set end   [expr {($index + 1) * $hold}]
        set start [expr {$end - $leak_span}]
        foreach supply {vdd vbn} {
            if {$supply eq "vbn" && "VBN" ni [dict get $cell supplies]} {
                lappend lines "let leak_vbn_$index = 0"
            } else {
                lappend lines "meas tran leak_${supply}_$index avg i(v$supply)\
                    from=[number $start] to=[number $end]"
            }
            append text " leak_${supply}_$index \$&leak_${supply}_$index"
        }
        foreach pin [dict get $cell inputs] {
            set name leak_input_[string tolower $pin]_$index
            lappend lines "meas tran $name avg i(v[string tolower $pin])\
                from=[number $start] to=[number $end]"
            append text " $name \$&$name"
        }
    }
    lappend lines "$text\""
    lappend lines "option abstol=1e-12 method=trapezoidal"
    lappend lines {*}[alter [list hold $step]]
    return $lines
}

proc char::alter {settings} {
    set lines {}
    foreach {name value} $settings {
        lappend lines "alterparam $name = $value"
    }
    return $lines
}

proc char::circuit {title name cell corner netlist params} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set text {}
    lappend text $title
    lappend text ".lib $kit mos_[dict get $corner process]"
    lappend text ".temp [dict get $corner temp]"
    lappend text ".include [file normalize $netlist]"
    lappend text ".options reltol=1e-4"
    foreach {key value} [concat [list vdd [dict get $corner vdd] vbn [dict get $corner vbn]] $params] {
        lappend text ".param $key = $value"
    }
    lappend text "vvdd vdd 0 {vdd}"
    lappend text "vvss vss 0 0"
    if {"VBN" in [dict get $cell supplies]} {
        lappend text "vvbn vbn 0 {vbn}"
    }
    return $text
}

proc char::instance {name cell} {
    set nodes [lmap port [concat [dict get $cell ports] [dict get $cell supplies]] {
        string tolower $port
    }]
    return "xcell [join $nodes] $name"
}

# Deck of one arc: the side-state search at the search points, the
# choice of the slowest state in .control, the table in that state, and
# the leakage of each vector of that state.
proc char::deck {name cell arc corner netlist} {
    variable slews
    variable loads
    variable step
    variable setup_ramp
    variable search
    variable search_span
    variable search_tmax
    variable multiple
    variable least_span
    variable tmax_share
    variable tmax_least
    variable tmax_most

    set steps  [steps_of $arc]
    set edge   [expr {$steps * $step}]
    set states [dict get $arc states]
    set before [dict get [state_params $cell [lindex $states 0] $steps] \
        [level_name [dict get $arc related] [expr {$steps - 1}]]]
    dict set arc input_edge [expr {$before == 0 ? "rise" : "fall"}]

    # circuit
    set params [list slew [lindex $slews 0] load [lindex $loads 0] \
        hold $step setup $setup_ramp]
    lappend params {*}[state_params $cell [lindex $states 0] $steps]
    lappend params ramp "{slew/0.6}" edge "{$steps*hold}"
    set text [circuit "$name [dict get $arc name] at [dict get $corner name]" \
        $name $cell $corner $netlist $params]
    lappend text {*}[sources $cell $steps [dict get $arc related]]
    lappend text "cload [string tolower [dict get $arc output]] 0 {load}"
    lappend text [instance $name $cell]

    # Vectors made by let belong to the plot of the run before, so the
    # figures that later runs need are kept in shell variables.
    # side-state search
    lappend text .control
    set index 0
    foreach state $states {
        lappend text "set total_$index = 0"
        lappend text {*}[alter [state_params $cell $state $steps]]
        set point 0
        foreach pair $search {
            lassign $pair slew_index load_index
            set slew [lindex $slews $slew_index]
            set load [lindex $loads $load_index]
            set stop [number [expr {$edge + $slew / 0.6 + $search_span}]]
            lappend text {*}[alter [list slew $slew load $load]]
            lappend text reset
            lappend text "tran 1p $stop 0 [number $search_tmax]"
            lappend text {*}[measures $arc $cell $corner [number $edge] $stop]
            lappend text "let span = [number [expr {$stop - $edge}]]"
            lappend text "let step = [number $search_tmax]"
            lappend text [echo_point search $index $slew_index $load_index]
            lappend text "let value = \$total_$index + delay"
            lappend text "set total_$index = \"\$&value\""
            lappend text "let value = abs(delay)"
            lappend text "set found_${index}_$point = \"\$&value\""
            lappend text "let value = abs(at_high - at_low)"
            lappend text "set slope_${index}_$point = \"\$&value\""
            incr point
        }
        incr index
    }

    # slowest state
    lappend text "set chosen = 0"
    lappend text "set worst = \$total_0"
    for {set other 1} {$other < [llength $states]} {incr other} {
        lappend text "if \$total_$other > \$worst"
        lappend text "  set chosen = $other"
        lappend text "  set worst = \$total_$other"
        lappend text "end"
    }
    set index 0
    foreach state $states {
        lappend text "if \$chosen = $index"
        foreach line [alter [state_params $cell $state $steps]] {
            lappend text "  $line"
        }
        foreach point {0 1 2} {
            lappend text "  set expected_$point = \$found_${index}_$point"
            lappend text "  set transition_$point = \$slope_${index}_$point"
        }
        lappend text "end"
        incr index
    }
    lappend text "echo \"chosen \$chosen\""

    # table
    set search_loads [lmap pair $search {lindex $loads [lindex $pair 1]}]
    foreach slew $slews slew_index {0 1 2 3 4} {
        foreach load $loads load_index {0 1 2 3 4} {
            set ramp [expr {$slew / 0.6}]
            lassign [weights $search_loads $load] w0 w1 w2
            lappend text {*}[alter [list slew $slew load $load]]
            lappend text reset
            lappend text "let expected = $w0 * \$expected_0 + $w1 * \$expected_1\
                + $w2 * \$expected_2 + [number [expr {$ramp / 2}]]"
            lappend text "if expected < $least_span"
            lappend text "  let expected = $least_span"
            lappend text "end"
            lappend text "let value = [number [expr {$edge + $ramp}]] + $multiple * expected"
            lappend text "set stop = \"\$&value\""
            lappend text "let value = ($w0 * \$transition_0 + $w1 * \$transition_1\
                + $w2 * \$transition_2) / $tmax_share"
            lappend text "if value < $tmax_least"
            lappend text "  let value = $tmax_least"
            lappend text "end"
            lappend text "if value > $tmax_most"
            lappend text "  let value = $tmax_most"
            lappend text "end"
            lappend text "set tmax = \"\$&value\""
            lappend text "tran 1p \$stop 0 \$tmax"
            lappend text {*}[measures $arc $cell $corner [number $edge] end]
            lappend text "let span = \$stop - [number $edge]"
            lappend text "let step = \$tmax"
            lappend text [echo_point table chosen $slew_index $load_index]
        }
    }

    # leakage
    lappend text {*}[leakage_run $cell $steps]
    lappend text .endc
    lappend text .end
    return [join $text \n]\n
}

# Weights that interpolate linearly in load between the search points'
# loads, and extrapolate in proportion to load past the largest.
proc char::weights {points load} {
    lassign $points l0 l1 l2
    if {$load <= $l0} {
        return {1 0 0}
    }
    if {$load <= $l1} {
        set share [expr {($load - $l0) / ($l1 - $l0)}]
        return [list [number [expr {1 - $share}]] [number $share] 0]
    }
    if {$load <= $l2} {
        set share [expr {($load - $l1) / ($l2 - $l1)}]
        return [list 0 [number [expr {1 - $share}]] [number $share]]
    }
    return [list 0 0 [number [expr {$load / $l2}]]]
}

# Deck of a cell with no arc: the leakage of its one state.
proc char::leakage_deck {name cell corner netlist} {
    variable step
    set text [circuit "$name leakage at [dict get $corner name]" \
        $name $cell $corner $netlist [list hold $step]]
    lappend text [instance $name $cell]
    lappend text .control
    lappend text {*}[leakage_run $cell 1]
    lappend text .endc
    lappend text .end
    return [join $text \n]\n
}

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

# Runs ngspice once, in one thread, on the deck in its folder, and
# returns the log text.  An exit status, a failed measure or any error
# line in the log fails the run.
proc char::simulate {folder deck_text} {
    set deck [file join $folder deck.sp]
    set log  [file join $folder deck.out]
    set handle [open $deck w]
    puts -nonewline $handle $deck_text
    close $handle
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "osdi [file join $kit psp103.osdi]"
    puts $handle "osdi [file join $kit psp103_nqs.osdi]"
    close $handle
    file delete -force $log
    set here [pwd]
    cd $folder
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b deck.sp >& deck.out </dev/null} message]
    cd $here
    if {$status} {
        fail "ngspice failed in $folder ($message)"
    }
    set output [read_text $log]
    set pattern {^\s*(Error|ERROR|Fatal|FATAL)\y|failed!|simulation\(s\) aborted|Timestep too small|no such (command|variable|vector)}
    foreach line [split $output \n] {
        if {[regexp $pattern $line]} {
            fail "ngspice reported '[string trim $line]' in $folder/deck.out"
        }
    }
    return $output
}

# The result lines of a log as a list of dicts.  Every value must be a
# number; a line cut short or a missing value fails.
proc char::results {output} {
    set found {}
    foreach line [split $output \n] {
        if {![string match "result *" $line]} {
            continue
        }
        set words [lrange $line 1 end]
        if {[llength $words] < 4 || [llength $words] % 2 != 0} {
            fail "unreadable result line '$line'"
        }
        set entry [dict create kind [lindex $words 0] state [lindex $words 1] \
            slew [lindex $words 2] load [lindex $words 3]]
        foreach {key value} [lrange $words 4 end] {
            if {![string is double -strict $value]} {
                fail "result '$key' is '$value', not a number, in '$line'"
            }
            dict set entry $key $value
        }
        lappend found $entry
    }
    if {$found eq ""} {
        fail "no result lines in the ngspice log"
    }
    return $found
}

proc char::chosen {output} {
    if {![regexp -line {^chosen\s+([0-9.eE+-]+)\s*$} $output -> value]} {
        fail "the ngspice log names no chosen state"
    }
    return [expr {int(round($value))}]
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

# Leakage power of each step's state from the leakage run: that of
# every source, the inputs held high included.
proc char::leakages {entry corner cell state} {
    set vdd [dict get $corner vdd]
    set vbn [dict get $corner vbn]
    set powers {}
    set index 0
    while {[dict exists $entry leak_vdd_$index]} {
        set power [expr {-$vdd * [dict get $entry leak_vdd_$index] \
            - $vbn * [dict get $entry leak_vbn_$index]}]
        foreach pin [dict get $cell inputs] level [split [lindex $state $index] ""] {
            set current [dict get $entry leak_input_[string tolower $pin]_$index]
            set power [expr {$power - $level * $vdd * $current}]
        }
        lappend powers $power
        incr index
    }
    if {$powers eq ""} {
        fail "the leakage run gave no currents"
    }
    return $powers
}

# Figures of one run in SI units: delay, 20-80 % transition, internal
# energy and input charge over the swing.  The energy is that drawn
# from the supplies in the window, less the leakage of the state before
# the edge over it and, for a rising output, the load's C V^2.
proc char::figures {entry arc corner leakage} {
    variable loads
    set vdd [dict get $corner vdd]
    set vbn [dict get $corner vbn]

    set load [lindex $loads [dict get $entry load]]
    set rise [expr {[dict get $arc edge] eq "rise"}]
    set transition [expr {[dict get $entry at_high] - [dict get $entry at_low]}]
    if {!$rise} {
        set transition [expr {-$transition}]
    }
    if {$transition <= 0} {
        fail "transition of [dict get $arc name] is not positive ($transition)"
    }
    set supply [expr {-$vdd * [dict get $entry charge_vdd] - $vbn * [dict get $entry charge_vbn]}]
    set energy [expr {$supply - $leakage * [dict get $entry span]}]
    if {$rise} {
        set energy [expr {$energy - $load * $vdd * $vdd}]
    }
    return [dict create \
        delay       [dict get $entry delay] \
        transition  $transition \
        energy      $energy \
        capacitance [expr {abs([dict get $entry charge_input]) / $vdd}]]
}

# ----------------------------------------------------------------------
# Result
# ----------------------------------------------------------------------

# A vector as a Liberty condition over the cell's inputs.
proc char::condition {cell vector} {
    set terms {}
    foreach pin [dict get $cell inputs] level [split $vector ""] {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

proc char::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        fail "no values to take a median of"
    }
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

# The arc's result: the search, the chosen state, its tables, the
# related pin's capacitance and the leakage of each state it stepped
# through.
proc char::collect {name cell arc corner output} {
    variable slews
    variable loads
    set entries [results $output]
    set result [dict create cell $name corner [dict get $corner name] arc [dict get $arc name]]

    # leakage run
    set runs [lsearch -all -inline -index 1 [lmap entry $entries {
        list $entry [dict get $entry kind]
    }] leakage]
    if {[llength $runs] != 1} {
        fail "[llength $runs] leakage runs in the log, expected one"
    }
    if {[dict get $arc name] eq "leakage"} {
        set state [lindex [dict get $arc states] 0]
        set powers [leakages [lindex $runs 0 0] $corner $cell $state]
        dict set result leakage [list [condition $cell [lindex $state 0]] [lindex $powers 0]]
        return $result
    }

    # chosen state
    set states [dict get $arc states]
    set steps  [steps_of $arc]
    set chosen [chosen $output]
    if {$chosen < 0 || $chosen >= [llength $states]} {
        fail "chosen state $chosen is not one of [llength $states]"
    }
    foreach key {related output edge when} {
        dict set result $key [dict get $arc $key]
    }
    set state [lindex $states $chosen]
    while {[llength $state] < $steps} {
        set state [linsert $state 0 [lindex $state 0]]
    }
    set powers [leakages [lindex $runs 0 0] $corner $cell $state]
    if {[llength $powers] != $steps} {
        fail "the leakage run gave [llength $powers] states, expected $steps"
    }
    dict set result chosen $chosen
    dict set result state  $state
    dict set result slews  $slews
    dict set result loads  $loads

    # search and table
    set search {}
    set table  [dict create]
    set caps   {}
    foreach entry $entries {
        set kind [dict get $entry kind]
        if {$kind eq "leakage"} {
            continue
        }
        set figures [figures $entry $arc $corner [lindex $powers end]]
        set key [list [dict get $entry slew] [dict get $entry load]]
        if {$kind eq "search"} {
            lappend search [list [dict get $entry state] {*}$key [dict get $figures delay]]
            continue
        }
        dict set table $key $figures
        lappend caps [dict get $figures capacitance]
    }
    if {[dict size $table] != [llength $slews] * [llength $loads]} {
        fail "[dict size $table] table points in the log, expected [expr {[llength $slews] * [llength $loads]}]"
    }
    dict set result search $search
    foreach figure {delay transition energy} {
        set rows {}
        for {set row 0} {$row < [llength $slews]} {incr row} {
            set values {}
            for {set column 0} {$column < [llength $loads]} {incr column} {
                lappend values [dict get $table [list $row $column] $figure]
            }
            lappend rows $values
        }
        dict set result $figure $rows
    }
    dict set result capacitance [median $caps]
    set leakage {}
    foreach vector $state power $powers {
        lappend leakage [condition $cell $vector] $power
    }
    dict set result leakage $leakage
    return $result
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

proc char::main {argv} {
    variable root
    set usage "usage: characterise.tcl CELL CORNER ARC\
        \[--netlist FILE\] \[--cells FILE\] \[--out FOLDER\] \[--list\]"
    set options [dict create --netlist "" --cells "" --out "" --slews "" --loads ""]
    set words {}
    set list 0
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        if {$word eq "--list"} {
            set list 1
        } elseif {[dict exists $options $word]} {
            incr index
            if {$index >= [llength $argv]} {
                fail "$word needs a value; $usage"
            }
            dict set options $word [lindex $argv $index]
        } elseif {[string match --* $word]} {
            fail "unknown option $word; $usage"
        } else {
            lappend words $word
        }
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }

    # arcs of a cell
    if {$list} {
        if {[llength $words] != 1} {
            fail $usage
        }
        puts [join [arcs [cell [lindex $words 0] [dict get $options --cells]]] \n]
        return
    }
    if {[llength $words] != 3} {
        fail $usage
    }
    lassign $words name corner_name arc_name
    set cell   [cell $name [dict get $options --cells]]
    set corner [corner $corner_name]
    dict set corner name $corner_name
    if {![dict exists $cell arcs $arc_name]} {
        fail "$name has no arc $arc_name (it has: [arcs $cell])"
    }
    set arc [dict get $cell arcs $arc_name]
    dict set arc name $arc_name
    foreach {option variable} {--slews slews --loads loads} {
        if {[dict get $options $option] ne ""} {
            set values [dict get $options $option]
            if {[llength $values] != 5} {
                fail "$option needs five values"
            }
            set ::char::$variable $values
        }
    }

    # netlist and folder
    set netlist [dict get $options --netlist]
    if {$netlist eq ""} {
        set netlist [file join $root build extracted $name.spice]
    }
    check_netlist $netlist $name $cell
    set folder [dict get $options --out]
    if {$folder eq ""} {
        set folder [file join $root build char $corner_name $name $arc_name]
    }
    file delete -force $folder
    file mkdir $folder

    # session
    if {$arc_name eq "leakage"} {
        set text [leakage_deck $name $cell $corner $netlist]
    } else {
        set text [deck $name $cell $arc $corner $netlist]
    }
    set output [simulate $folder $text]
    set result [collect $name $cell $arc $corner $output]

    set handle [open [file join $folder result.tcl] w]
    puts $handle $result
    close $handle
    puts "characterise: $name $corner_name $arc_name done"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
