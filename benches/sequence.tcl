# ----------------------------------------------------------------------
# sequence.tcl   Return to null, crowbar and A-first hold of D4XOR2
# ----------------------------------------------------------------------

namespace eval sequence {
    variable here     [file dirname [file normalize [info script]]]
    variable template [file join $here sequence.sp]
    variable cell     D4XOR2

    # measures of the template
    # The optional ones are the falls that ngspice reports as failed when
    # an output never falls.
    variable required {
        vdd_set null_from null_to hold_from hold_to second_to parked_to
        b_null second_a_null second_b_null
        yh_to yl_to ivss_mean held_low parked_charge second_yh_to second_yl_to
    }
    variable optional {yh_fall yl_fall second_yh_fall second_yl_fall}

    # Each edge must be measured where the template puts it.
    variable slack 0.1e-12
}

proc sequence::fail {message} {
    return -code error -errorcode SEQUENCE "sequence: $message"
}

# ----------------------------------------------------------------------
# Reading the log
# ----------------------------------------------------------------------

# {name value} of the template's measures in an ngspice log. A measure
# that ngspice reports as failed has the value "". Fails on a missing
# required measure, a value that is not a number, or a measure printed
# twice.
proc sequence::measures {text {source "the ngspice log"}} {
    variable required
    variable optional
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\.meas\w*\s+tran\s+(\w+)\s.*failed!\s*$} $line -> name]} {
            set value ""
        } elseif {![regexp {^(\w+)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {$name ni $required && $name ni $optional} {
            continue
        }
        if {[dict exists $found $name]} {
            fail "$source gives measure $name twice"
        }
        if {$value ne "" && ![string is double -strict $value]} {
            fail "$source gives measure $name an unreadable value '$value'"
        }
        dict set found $name $value
    }
    foreach name $required {
        if {![dict exists $found $name]} {
            fail "$source has no measure $name"
        }
        if {[dict get $found $name] eq ""} {
            fail "$source: measure $name failed"
        }
    }
    foreach name $optional {
        if {![dict exists $found $name]} {
            fail "$source has no measure $name (neither a value nor 'failed')"
        }
    }
    return $found
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

# Time in ps from start (B's return to null) until one output stays below
# threshold, in a window from start to stop. at_stop is the output's level
# at stop, and fall its last fall through threshold before the next cycle
# ("" if none). An output at or above threshold at stop has not fallen and
# reads the window's length, and one that fell before start reads 0.
proc sequence::output_ps {at_stop fall threshold start stop} {
    if {$at_stop >= $threshold} {
        return [expr {($stop - $start) * 1e12}]
    }
    if {$fall eq "" || $fall <= $start} {
        return 0.0
    }
    if {$fall > $stop} {
        fail "a fall at $fall s comes after the window's end at $stop s"
    }
    return [expr {($fall - $start) * 1e12}]
}

# The worse (longer) of the two outputs' times.
proc sequence::worse {yh_ps yl_ps} {
    expr {max($yh_ps, $yl_ps)}
}

proc sequence::edge {measures name expected} {
    variable slack
    set value [dict get $measures $name]
    set at    [dict get $measures $expected]
    if {abs($value - $at) > $slack} {
        fail "measure $name reads $value s, not $at s where the template puts it"
    }
    return $value
}

proc sequence::figures {measures} {
    dict with measures {}
    set b_null        [edge $measures b_null null_from]
    set second_a_null [edge $measures second_a_null hold_from]
    set second_b_null [edge $measures second_b_null hold_to]
    set threshold [expr {0.1 * $vdd_set}]

    # first cycle
    set yh_ps [output_ps $yh_to $yh_fall $threshold $b_null $null_to]
    set yl_ps [output_ps $yl_to $yl_fall $threshold $b_null $null_to]

    # second cycle
    set second_yh_ps [output_ps $second_yh_to $second_yh_fall $threshold $second_b_null $second_to]
    set second_yl_ps [output_ps $second_yl_to $second_yl_fall $threshold $second_b_null $second_to]

    dict create \
        null_ps         [worse $yh_ps $yl_ps] \
        crowbar_na      [expr {$ivss_mean * 1e9}] \
        held_v          $held_low \
        held_pct        [expr {100.0 * $held_low / $vdd_set}] \
        a_first_null_ps [worse $second_yh_ps $second_yl_ps] \
        a_null_vss_ua   [expr {$parked_charge / ($parked_to - $hold_from) * 1e6}] \
        yh_ps           $yh_ps \
        yl_ps           $yl_ps
}

proc sequence::report {figures} {
    dict with figures {}
    format "null_ps = %.1f\ncrowbar_na = %.4f\nheld_v = %.4f\nheld_pct = %.2f\na_first_null_ps = %.1f\na_null_vss_ua = %.4f" \
        $null_ps $crowbar_na $held_v $held_pct $a_first_null_ps $a_null_vss_ua
}

# ----------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------

proc sequence::read_file {path what} {
    if {![file isfile $path]} {
        fail "$what $path: no such file"
    }
    if {[catch {open $path r} handle]} {
        fail "$what $path: $handle"
    }
    set text [read $handle]
    close $handle
    return $text
}

# The lines of an ngspice log that void its results (a failed measure
# is not among them, since the null windows expect some).
proc sequence::errors {text} {
    set pattern {^\s*(Error|ERROR|Fatal|FATAL)\y|^\s*error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|Unable to open|Undefined parameter|Too (few|many) parameters for subcircuit|[Uu]nknown subckt|singular matrix|could not find a valid modelname}
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*Error: measure\s} $line]} {
            continue
        }
        if {[regexp $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Writes the deck into folder, runs ngspice and returns the log's text.
proc sequence::simulate {folder header netlist} {
    variable template
    variable cell
    set folder  [file normalize $folder]
    set header  [file normalize $header]
    set netlist [file normalize $netlist]
    read_file $header "header"
    set cells [read_file $netlist "netlist"]
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $cells]} {
        fail "netlist $netlist has no subcircuit $cell"
    }
    set text [string map [list @HEADER@ $header @NETLIST@ $netlist] \
        [read_file $template "template"]]
    set deck [file join $folder sequence.sp]
    set log  [file join $folder sequence.log]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    file delete $log
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b sequence.sp </dev/null >& sequence.log} message]
    cd $here
    if {![file isfile $log]} {
        fail "ngspice left no log in $folder: $message"
    }
    set output [read_file $log "ngspice log"]
    set errors [errors $output]
    if {[llength $errors]} {
        fail "ngspice failed on $deck: [lindex $errors 0] (see $log)"
    }
    if {$status} {
        fail "ngspice failed on $deck: $message (see $log)"
    }
    return $output
}

# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

proc sequence::main {arguments} {
    global env
    if {[catch {
        if {[llength $arguments] == 2 && [lindex $arguments 0] eq "--log"} {
            set log [lindex $arguments 1]
            set output [read_file $log "ngspice log"]
            set source $log
        } elseif {[llength $arguments] == 0} {
            foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
                if {![info exists env($name)] || $env($name) eq ""} {
                    fail "$name is not set (signoff sets it; see 'signoff help spec')"
                }
            }
            file mkdir $env(SIGNOFF_DIR)
            set output [simulate $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
            set source [file join $env(SIGNOFF_DIR) sequence.log]
        } else {
            fail "usage: tclsh benches/sequence.tcl \[--log FILE\]"
        }
        set text [report [figures [measures $output $source]]]
    } message options]} {
        if {[dict get $options -errorcode] ne "SEQUENCE"} {
            set message "sequence: $message"
        }
        puts stderr $message
        return 1
    }
    puts $text
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [sequence::main $argv]
}
