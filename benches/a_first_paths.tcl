# ----------------------------------------------------------------------
# a_first_paths.tcl   Charge through precharge stack and pull-down together
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] sequence.tcl]

namespace eval a_first_paths {
    variable script  [file normalize [info script]]
    variable root    [file dirname [file dirname $script]]
    variable folder  [file join $root build study a_first_paths]
    variable good    [file join $root build extracted D4XOR2.spice]
    variable patch   [file join $root tests faults d4xor2_precharge_on_a.patch]

    # What signoff extract reads for D4XOR2, and the generator that the
    # patch changes as well.
    variable copied {
        signoff/ipdex.toml
        signoff/ipdex.limits.toml
        cells/D4XOR2/D4XOR2.mag
        cells/D4XOR2/D4XOR2.cdl
        cells/D4XOR2/D4XOR2.tcl
    }

    # cell, devices, dynamic nodes, middles of the precharge stacks, ground
    variable cell    D4XOR2
    variable pmos    sg13_lv_pmos
    variable nmos    sg13_lv_nmos
    variable nodes   {dh dl}
    variable middles {sh sl}
    variable ground  vss

    # names in the bench's deck
    variable dut     xdut
    variable ammeter vvss

    # corners as signoff writes them
    variable corners {
        tt {process mos_tt  temp 25   vdd 1.2}
        ss {process mos_ss  temp 125  vdd 1.08}
    }
    variable vbn      0.0
    variable parallel 2

    # Each charge must be integrated over the bench's window exactly.
    variable slack 0.1e-12
}

proc a_first_paths::fail {message} {
    return -code error -errorcode A_FIRST_PATHS "a_first_paths: $message"
}

proc a_first_paths::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ----------------------------------------------------------------------
# Ammeters
# ----------------------------------------------------------------------

# {number text} of each line of a netlist, with continuation lines
# joined to the last line that is not a comment.
proc a_first_paths::lines {text netlist} {
    set lines {}
    set number 0
    set last -1
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\+(.*)$} $line -> rest]} {
            if {$last < 0} {
                fail "$netlist line $number continues no line"
            }
            lset lines $last 1 "[lindex $lines $last 1] [string trim $rest]"
            continue
        }
        lappend lines [list $number $line]
        if {![regexp {^\s*(\*|$)} $line]} {
            set last [expr {[llength $lines] - 1}]
        }
    }
    return $lines
}

# The netlist with two ammeters on each dynamic node of the cell and one
# where the pull-down meets VSS. vstack_NODE carries the current from the
# precharge stack into the node, vpulldown_NODE the current from the node
# into the NMOS pull-down, and vpulldown_vss the current from the
# pull-down into VSS, without the output inverters. Devices are found by
# model and terminals, since Magic renumbers them.
proc a_first_paths::ammeters {text netlist} {
    variable cell
    variable pmos
    variable nmos
    variable nodes
    variable middles
    variable ground
    set lines [lines $text $netlist]

    # the subcircuit
    set start -1
    set end   -1
    set index 0
    foreach item $lines {
        set line [lindex $item 1]
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]
                && [string equal -nocase $name $cell]} {
            if {$start >= 0} {
                fail "$netlist holds subcircuit $cell twice"
            }
            set start $index
        } elseif {$start >= 0 && $end < 0 && [regexp -nocase {^\s*\.ends\y} $line]} {
            set end $index
        }
        incr index
    }
    if {$start < 0} {
        fail "$netlist has no subcircuit $cell"
    }
    if {$end < 0} {
        fail "$netlist: subcircuit $cell has no .ends"
    }

    # devices and nets
    # A device line holds a name, four terminals, a model and parameters.
    set device  {^\s*([Xx]\S*)\s+([^\s=]+)\s+([^\s=]+)\s+([^\s=]+)\s+([^\s=]+)\s+([^\s=]+)((?:\s+[^\s=]+=\S+)*)\s*$}
    set element {^\s*[RrCcLlVvIi]\S*\s+([^\s=]+)\s+([^\s=]+)\s+\S}
    set devices {}
    set nets {}
    for {set index [expr {$start + 1}]} {$index < $end} {incr index} {
        lassign [lindex $lines $index] number line
        if {[regexp {^\s*(\*|$)} $line]} {
            continue
        }
        if {[regexp $device $line -> name drain gate source body model parameters]} {
            if {[string tolower $model] ni [list $pmos $nmos]} {
                fail "$netlist line $number: device $name is a $model, not a $pmos or $nmos"
            }
            set terminals [list $drain $gate $source $body]
            lappend nets {*}[lmap net $terminals {string tolower $net}]
            dict set devices $index [list $name $terminals $model $parameters]
        } elseif {[regexp $element $line -> first second]} {
            lappend nets [string tolower $first] [string tolower $second]
        } else {
            fail "$netlist line $number cannot be read: [string trim $line]"
        }
    }

    # devices on each node
    set renamed {}
    foreach node $nodes {
        if {$node ni $nets} {
            fail "$netlist: $cell has no node $node"
        }
        foreach suffix {stack pulldown} {
            if {"${node}_$suffix" in $nets} {
                fail "$netlist: $cell already has a net ${node}_$suffix"
            }
        }
        set stacks 0
        set pulldowns 0
        dict for {index device} $devices {
            lassign $device name terminals model
            lassign [lmap net $terminals {string tolower $net}] drain gate source
            if {[string tolower $model] eq $pmos} {
                if {($drain eq $node && $source in $middles)
                        || ($source eq $node && $drain in $middles)} {
                    dict lappend renamed $index $node ${node}_stack
                    incr stacks
                }
            } elseif {$drain eq $node || $source eq $node} {
                dict lappend renamed $index $node ${node}_pulldown
                incr pulldowns
            }
        }
        if {$stacks == 0} {
            fail "$netlist: $cell has no precharge-stack PMOS ($pmos) between $node and [join $middles { or }]"
        }
        if {$pulldowns == 0} {
            fail "$netlist: $cell has no pull-down NMOS ($nmos) with a drain or source on $node"
        }
    }

    # pull-down devices on VSS
    if {"${ground}_pulldown" in $nets} {
        fail "$netlist: $cell already has a net ${ground}_pulldown"
    }
    set feet 0
    dict for {index device} $devices {
        lassign $device name terminals model
        lassign [lmap net $terminals {string tolower $net}] drain gate source
        if {[string tolower $model] eq $nmos && $gate ni $nodes
                && ($drain eq $ground || $source eq $ground)} {
            dict lappend renamed $index $ground ${ground}_pulldown
            incr feet
        }
    }
    if {$feet == 0} {
        fail "$netlist: $cell has no pull-down NMOS ($nmos) with a drain or source on [string toupper $ground]"
    }

    # netlist with the ammeters
    set out {}
    set index 0
    foreach item $lines {
        set line [lindex $item 1]
        if {[dict exists $renamed $index]} {
            lassign [dict get $devices $index] name terminals model parameters
            foreach {node net} [dict get $renamed $index] {
                foreach position {0 2} {
                    if {[string equal -nocase [lindex $terminals $position] $node]} {
                        lset terminals $position $net
                    }
                }
            }
            set line "$name [join $terminals] $model$parameters"
        } elseif {$index == $end} {
            lappend out "* ammeters of the study a_first_paths"
            foreach node $nodes {
                lappend out [format "%-14s %-14s %-14s 0" vstack_$node ${node}_stack $node]
                lappend out [format "%-14s %-14s %-14s 0" vpulldown_$node $node ${node}_pulldown]
            }
            lappend out [format "%-14s %-14s %-14s 0" vpulldown_$ground ${ground}_pulldown \
                [string toupper $ground]]
        }
        lappend out $line
        incr index
    }
    return [join $out \n]
}

# ----------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------

# The charges from the second cycle's A null (hold_from) to the end of
# the bench's current window (parked_to).
# B-sources form the current that flows through the stack and the
# pull-down of a node at once, and through both stacks and the pull-down's
# VSS side at once. The VSS charge leaves the DUT's VSS pin, as the
# bench's current does.
proc a_first_paths::measure_lines {} {
    variable nodes
    variable dut
    variable ammeter
    variable ground
    set window "FROM={hold_from} TO={parked_to}"
    set lines [list "* charges of the study a_first_paths"]
    foreach node $nodes {
        set stack    "i(v.$dut.vstack_$node)"
        set pulldown "i(v.$dut.vpulldown_$node)"
        lappend lines \
            "bthrough_$node  through_current_$node  0  V = min(max($stack, 0), max($pulldown, 0))" \
            [format ".meas tran %-13s INTEG %-26s %s" stack_$node $stack $window] \
            [format ".meas tran %-13s INTEG %-26s %s" pulldown_$node $pulldown $window] \
            [format ".meas tran %-13s INTEG %-26s %s" through_$node v(through_current_$node) $window]
    }
    set stacks [join [lmap node $nodes {string cat "i(v.$dut.vstack_$node)"}] " + "]
    set foot   "i(v.$dut.vpulldown_$ground)"
    lappend lines \
        "bthrough_$ground  through_current_$ground  0  V = min(max($stacks, 0), max($foot, 0))" \
        [format ".meas tran %-13s INTEG %-26s %s" pulldown_$ground $foot $window] \
        [format ".meas tran %-13s INTEG %-26s %s" through_$ground v(through_current_$ground) $window] \
        [format ".meas tran %-13s INTEG %-26s %s" vss_charge i($ammeter) $window]
    join $lines \n
}

proc a_first_paths::charge_names {} {
    variable nodes
    variable ground
    set names {}
    foreach node $nodes {
        lappend names stack_$node pulldown_$node through_$node
    }
    lappend names pulldown_$ground through_$ground vss_charge
}

# {name {value from to}} of the study's measures in an ngspice log. Fails
# on a missing, failed, doubled or unreadable measure.
proc a_first_paths::charges {text source} {
    set names [charge_names]
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\.meas\w*\s+tran\s+(\w+)\s.*failed!\s*$} $line -> name]} {
            set name [string tolower $name]
            if {$name in $names} {
                fail "$source: measure $name failed"
            }
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(\S+)(.*)$} $line -> name value rest]} {
            continue
        }
        set name [string tolower $name]
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            fail "$source gives measure $name twice"
        }
        if {![string is double -strict $value]} {
            fail "$source gives measure $name an unreadable value '$value'"
        }
        if {![regexp {^\s*from=\s*(\S+)\s+to=\s*(\S+)\s*$} $rest -> from to]
                || ![string is double -strict $from] || ![string is double -strict $to]} {
            fail "$source gives measure $name no readable window: '[string trim $line]'"
        }
        dict set found $name [list $value $from $to]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "$source has no measure $name"
        }
    }
    return $found
}

# The bench's figures and the study's charges in fC from one log.
proc a_first_paths::results {text source} {
    variable nodes
    variable ground
    variable slack
    set measures [sequence::measures $text $source]
    set figures  [sequence::figures $measures]
    set charges  [charges $text $source]
    set from [dict get $measures hold_from]
    set to   [dict get $measures parked_to]
    foreach name [charge_names] {
        lassign [dict get $charges $name] value start stop
        if {abs($start - $from) > $slack || abs($stop - $to) > $slack} {
            fail "$source integrates $name from $start s to $stop s, not from $from s to $to s"
        }
    }
    set results [dict create \
        a_null_vss_ua [dict get $figures a_null_vss_ua] \
        vss_fc        [expr {[lindex [dict get $charges vss_charge] 0] * 1e15}]]
    set through 0.0
    foreach node $nodes {
        foreach part {stack pulldown through} {
            dict set results ${node}_${part}_fc \
                [expr {[lindex [dict get $charges ${part}_$node] 0] * 1e15}]
        }
        set through [expr {$through + [dict get $results ${node}_through_fc]}]
    }
    dict set results through_fc $through
    foreach part {pulldown through} {
        dict set results ${ground}_${part}_fc \
            [expr {[lindex [dict get $charges ${part}_$ground] 0] * 1e15}]
    }
    return $results
}

proc a_first_paths::report {label corner results} {
    set lines {}
    dict for {name value} $results {
        lappend lines [format "%-8s %-3s %-15s = %10.4f" $label $corner $name $value]
    }
    join $lines \n
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

# A corner header like signoff's.
proc a_first_paths::header {corner} {
    global env
    variable corners
    variable vbn
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    if {![dict exists $corners $corner]} {
        fail "no corner $corner (the corners are [join [dict keys $corners] {, }])"
    }
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    if {![file isfile $models]} {
        fail "models $models: no such file"
    }
    set values [dict get $corners $corner]
    dict with values {}
    join [list "* $corner" ".lib $models $process" ".temp $temp" \
        ".param vdd=$vdd" ".param vbn=$vbn"] \n
}

# ngspice's start-up file with the kit's compiled models and one thread.
proc a_first_paths::spiceinit {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set models [lsort [glob -nocomplain -directory $kit *.osdi]]
    if {![llength $models]} {
        fail "no compiled models (*.osdi) in $kit"
    }
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    foreach path $models {
        lappend lines "osdi $path"
    }
    join $lines \n
}

# An emptied run folder with the header, the netlist with ammeters and
# measures, and the start-up file.
proc a_first_paths::prepare {run header netlist} {
    file delete -force $run
    file mkdir $run
    write_file [file join $run header.spice] $header\n
    set text [ammeters [sequence::read_file $netlist "netlist"] $netlist]
    write_file [file join $run cells.spice] "$text\n\n[measure_lines]\n"
    write_file [file join $run .spiceinit] [spiceinit]\n
    return $run
}

# Runs the bench's deck in each folder, as many at once as parallel
# allows, each in a process of its own, since sequence::simulate changes
# the working folder. Returns the log of each folder.
proc a_first_paths::simulate {runs} {
    variable script
    variable parallel
    set logs {}
    set failures {}
    for {set first 0} {$first < [llength $runs]} {incr first $parallel} {
        set started {}
        foreach run [lrange $runs $first [expr {$first + $parallel - 1}]] {
            set command [list env SPICE_USERINIT_DIR=$run OMP_NUM_THREADS=1 \
                [info nameofexecutable] $script --simulate $run]
            lappend started $run [open |[concat $command {</dev/null 2>@1}] r]
        }
        foreach {run handle} $started {
            set output [read $handle]
            if {[catch {close $handle}]} {
                lappend failures [string trim $output]
                continue
            }
            dict set logs $run [sequence::read_file [file join $run sequence.log] "ngspice log"]
        }
    }
    if {[llength $failures]} {
        fail "[llength $failures] of [llength $runs] runs failed: [join $failures {; }]"
    }
    return $logs
}

# One run in this process.
proc a_first_paths::simulate_one {run} {
    sequence::simulate $run [file join $run header.spice] [file join $run cells.spice]
}

# ----------------------------------------------------------------------
# Faulted copy
# ----------------------------------------------------------------------

# A copy of what signoff extract reads, patched, and its extracted
# netlist.
proc a_first_paths::faulted {} {
    variable root
    variable folder
    variable copied
    variable patch
    variable cell
    set target [file join $folder faulted]
    file delete -force $target
    file mkdir $target
    foreach path $copied {
        set from [file join $root $path]
        if {![file isfile $from]} {
            fail "$from: no such file"
        }
        file mkdir [file dirname [file join $target $path]]
        file copy $from [file join $target $path]
    }
    if {![file isfile $patch]} {
        fail "patch $patch: no such file"
    }
    if {[catch {exec patch -d $target -p1 --batch --forward -i $patch </dev/null 2>@1} output]} {
        regsub {\n?child process exited abnormally$} $output {} output
        fail "the patch does not apply to the copy in $target: $output"
    }

    set log [file join $target extract.log]
    set here [pwd]
    cd $target
    set status [catch {exec signoff extract signoff/ipdex.toml $cell </dev/null >& $log} message]
    cd $here
    if {$status} {
        fail "signoff extract failed in $target: $message (see $log)"
    }
    set netlist [file join $target build extracted $cell.spice]
    if {![file isfile $netlist]} {
        fail "signoff extract wrote no $netlist (see $log)"
    }
    return $netlist
}

# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

proc a_first_paths::study {} {
    variable folder
    variable good
    variable corners
    if {![file isfile $good]} {
        fail "$good: no such file (run 'signoff extract signoff/ipdex.toml D4XOR2' first, as 'make a-first-paths' does)"
    }
    set netlists [dict create good $good faulted [faulted]]

    # both cells at each corner at once
    set runs {}
    dict for {corner values} $corners {
        dict for {label netlist} $netlists {
            set run [file join $folder ${label}_$corner]
            prepare $run [header $corner] $netlist
            lappend runs $run
        }
    }
    set logs [simulate $runs]

    set lines {}
    foreach label [dict keys $netlists] {
        foreach corner [dict keys $corners] {
            set run [file join $folder ${label}_$corner]
            set log [file join $run sequence.log]
            lappend lines [report $label $corner [results [dict get $logs $run] $log]]
        }
    }
    join $lines \n
}

proc a_first_paths::main {arguments} {
    if {[catch {
        if {[llength $arguments] == 2 && [lindex $arguments 0] eq "--simulate"} {
            simulate_one [file normalize [lindex $arguments 1]]
            set text ""
        } elseif {[llength $arguments] == 0} {
            set text [study]
        } else {
            fail "usage: tclsh benches/a_first_paths.tcl"
        }
    } message options]} {
        if {[dict get $options -errorcode] ni {A_FIRST_PATHS SEQUENCE}} {
            set message "a_first_paths: $message"
        }
        puts stderr $message
        return 1
    }
    if {$text ne ""} {
        puts $text
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [a_first_paths::main $argv]
}
