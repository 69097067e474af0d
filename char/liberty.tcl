# ----------------------------------------------------------------------
# liberty.tcl   Liberty library of one corner from the arc results
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] characterise.tcl]

namespace eval liberty {
    variable library_cells {INVBB_1 INVBB_4 TIEBB TAPBB ENDBB FILLBB DRXOR2_CK D4XOR2}
    variable folder        [file join $::char::root build char]
}

proc liberty::fail {message} {
    return -code error -errorcode {LIBERTY} "liberty: $message"
}

proc liberty::value {number scale} {
    return [format %.6g [expr {$number * $scale}]]
}

# Cell area from its LEF view.
proc liberty::area {name} {
    set path [file join $::char::root lef $name.lef]
    set text [char::read_text $path]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        fail "$path: no SIZE"
    }
    return [format %.4f [expr {$width * $height}]]
}

# Every arc result of a cell at a corner.  A cell whose definition
# names arcs must have a result for each of them.
proc liberty::results {name corner} {
    variable folder
    set cell [char::cell $name]
    set found {}
    foreach arc [char::arcs $cell] {
        set path [file join $folder $corner $name $arc result.tcl]
        if {![file isfile $path]} {
            fail "no result for $name $arc at $corner ($path)"
        }
        set result [char::read_text $path]
        if {[catch {dict size $result}] || ![dict exists $result arc]
                || [dict get $result arc] ne $arc} {
            fail "$path is not the result of $name $arc"
        }
        lappend found $result
    }
    return [list $cell $found]
}

# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

proc liberty::indices {result} {
    set slews [join [lmap slew [dict get $result slews] {value $slew 1e9}] ", "]
    set loads [join [lmap load [dict get $result loads] {value $load 1e12}] ", "]
    return [list $slews $loads]
}

proc liberty::table {indent group template result figure scale} {
    lassign [indices $result] slews loads
    set lines {}
    lappend lines "$indent$group ($template) \{"
    lappend lines "$indent  index_1 (\"$slews\");"
    lappend lines "$indent  index_2 (\"$loads\");"
    lappend lines "$indent  values ( \\"
    set rows [dict get $result $figure]
    set count [llength $rows]
    set index 0
    foreach row $rows {
        incr index
        set text [join [lmap entry $row {value $entry $scale}] ", "]
        set end [expr {$index < $count ? ", \\" : " \\"}]
        lappend lines "$indent    \"$text\"$end"
    }
    lappend lines "$indent  );"
    lappend lines "$indent\}"
    return $lines
}

# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

proc liberty::sense {function output related} {
    if {[regexp "!\\s*\\(?\\s*$related\\y" [dict get $function $output]]} {
        return negative_unate
    }
    return positive_unate
}

proc liberty::cell {name corner} {
    set lines {}
    lappend lines "  cell ($name) \{"
    lappend lines "    area : [area $name];"
    if {[catch {char::cell $name}]} {
        lappend lines "    cell_leakage_power : 0;"
        lappend lines "  \}"
        return $lines
    }
    lassign [results $name $corner] cell found

    # leakage
    set states [dict create]
    foreach result $found {
        foreach {when power} [dict get $result leakage] {
            dict lappend states $when $power
        }
    }
    set total 0.0
    set entries {}
    dict for {when powers} $states {
        set power [char::median $powers]
        set total [expr {$total + $power}]
        lappend entries $when $power
    }
    lappend lines "    cell_leakage_power : [value [expr {$total / [dict size $states]}] 1e12];"
    foreach {when power} $entries {
        lappend lines "    leakage_power () \{"
        if {$when ne ""} {
            lappend lines "      when : \"$when\";"
        }
        lappend lines "      value : [value $power 1e12];"
        lappend lines "    \}"
    }

    # input pins
    set function [dict get $cell function]
    foreach pin [dict get $cell inputs] {
        set rises {}
        set falls {}
        foreach result $found {
            if {[dict get $result arc] eq "leakage" || [dict get $result related] ne $pin} {
                continue
            }
            set state [dict get $result state]
            set index [lsearch -exact [dict get $cell inputs] $pin]
            set before [string index [lindex $state end] $index]
            if {$before eq "0"} {
                lappend rises [dict get $result capacitance]
            } else {
                lappend falls [dict get $result capacitance]
            }
        }
        if {$rises eq "" && $falls eq ""} {
            fail "$name: no arc measures the capacitance of $pin"
        }
        if {$rises eq ""} {
            set rises $falls
        }
        if {$falls eq ""} {
            set falls $rises
        }
        set rise [char::median $rises]
        set fall [char::median $falls]
        lappend lines "    pin ($pin) \{"
        lappend lines "      direction : input;"
        lappend lines "      capacitance : [value [expr {($rise + $fall) / 2}] 1e12];"
        lappend lines "      rise_capacitance : [value $rise 1e12];"
        lappend lines "      fall_capacitance : [value $fall 1e12];"
        lappend lines "      max_transition : [value [lindex $::char::slews end] 1e9];"
        lappend lines "    \}"
    }

    # output pins
    foreach pin [dict get $cell outputs] {
        lappend lines "    pin ($pin) \{"
        lappend lines "      direction : output;"
        lappend lines "      function : \"[dict get $function $pin]\";"
        if {[dict get $cell inputs] ne ""} {
            lappend lines "      max_capacitance : [value [lindex $::char::loads end] 1e12];"
        }

        # arcs grouped by related pin and condition
        set groups [dict create]
        foreach result $found {
            if {[dict get $result arc] eq "leakage" || [dict get $result output] ne $pin} {
                continue
            }
            set key [list [dict get $result related] [dict get $result when]]
            dict set groups $key [dict get $result edge] $result
        }
        dict for {key edges} $groups {
            lassign $key related when
            lappend lines "      timing () \{"
            lappend lines "        related_pin : \"$related\";"
            if {$when ne ""} {
                lappend lines "        when : \"$when\";"
                lappend lines "        sdf_cond : \"$when\";"
            }
            lappend lines "        timing_sense : [sense $function $pin $related];"
            lappend lines "        timing_type : combinational;"
            foreach edge {rise fall} {
                if {[dict exists $edges $edge]} {
                    set result [dict get $edges $edge]
                    lappend lines {*}[table "        " cell_$edge delay_5x5 $result delay 1e9]
                    lappend lines {*}[table "        " ${edge}_transition delay_5x5 $result transition 1e9]
                }
            }
            lappend lines "      \}"
            lappend lines "      internal_power () \{"
            lappend lines "        related_pin : \"$related\";"
            if {$when ne ""} {
                lappend lines "        when : \"$when\";"
            }
            foreach edge {rise fall} {
                if {[dict exists $edges $edge]} {
                    set result [dict get $edges $edge]
                    lappend lines {*}[table "        " ${edge}_power energy_5x5 $result energy 1e12]
                }
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return $lines
}

# ----------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------

proc liberty::library {corner_name} {
    variable library_cells
    set corner [char::corner $corner_name]
    set name   ipdex_$corner_name
    set vdd    [dict get $corner vdd]
    set temp   [dict get $corner temp]
    set slews  [join [lmap slew $::char::slews {value $slew 1e9}] ", "]
    set loads  [join [lmap load $::char::loads {value $load 1e12}] ", "]

    set lines {}
    lappend lines "/* ----------------------------------------------------------------------"
    lappend lines " * $name.lib   Ipdex cells at $corner_name"
    lappend lines " * ----------------------------------------------------------------------"
    lappend lines " * Generated by char/liberty.tcl (make lib) from char/characterise.tcl,"
    lappend lines " * one ngspice session per cell, corner and arc on the netlists that"
    lappend lines " * signoff extract writes.  Corner $corner_name: process"
    lappend lines " * [dict get $corner process], VDD $vdd V, $temp C, VBN [dict get $corner vbn] V."
    lappend lines " */"
    lappend lines "library ($name) \{"
    lappend lines "  comment : \"corner $corner_name, process [dict get $corner process],\
        VDD $vdd V, $temp C, VBN [dict get $corner vbn] V\";"
    lappend lines "  delay_model : table_lookup;"
    lappend lines "  time_unit : \"1ns\";"
    lappend lines "  voltage_unit : \"1V\";"
    lappend lines "  current_unit : \"1uA\";"
    lappend lines "  pulling_resistance_unit : \"1kohm\";"
    lappend lines "  leakage_power_unit : \"1pW\";"
    lappend lines "  capacitive_load_unit (1,pf);"
    lappend lines "  nom_process : 1;"
    lappend lines "  nom_temperature : $temp;"
    lappend lines "  nom_voltage : $vdd;"
    foreach edge {rise fall} {
        lappend lines "  input_threshold_pct_$edge : [expr {round($::char::delay_level * 100)}];"
        lappend lines "  output_threshold_pct_$edge : [expr {round($::char::delay_level * 100)}];"
        lappend lines "  slew_lower_threshold_pct_$edge : [expr {round($::char::slew_low * 100)}];"
        lappend lines "  slew_upper_threshold_pct_$edge : [expr {round($::char::slew_high * 100)}];"
    }
    lappend lines "  slew_derate_from_library : 1;"
    lappend lines "  default_cell_leakage_power : 0;"
    lappend lines "  default_fanout_load : 1;"
    lappend lines "  default_inout_pin_cap : 0;"
    lappend lines "  default_input_pin_cap : 0;"
    lappend lines "  default_output_pin_cap : 0;"
    lappend lines "  default_max_transition : [value [lindex $::char::slews end] 1e9];"
    lappend lines "  operating_conditions ($corner_name) \{"
    lappend lines "    process : 1;"
    lappend lines "    temperature : $temp;"
    lappend lines "    voltage : $vdd;"
    lappend lines "  \}"
    lappend lines "  default_operating_conditions : $corner_name;"
    lappend lines "  lu_table_template (delay_5x5) \{"
    lappend lines "    variable_1 : input_net_transition;"
    lappend lines "    variable_2 : total_output_net_capacitance;"
    lappend lines "    index_1 (\"$slews\");"
    lappend lines "    index_2 (\"$loads\");"
    lappend lines "  \}"
    lappend lines "  power_lut_template (energy_5x5) \{"
    lappend lines "    variable_1 : input_transition_time;"
    lappend lines "    variable_2 : total_output_net_capacitance;"
    lappend lines "    index_1 (\"$slews\");"
    lappend lines "    index_2 (\"$loads\");"
    lappend lines "  \}"
    foreach cell $library_cells {
        lappend lines {*}[cell $cell $corner_name]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

proc liberty::main {argv} {
    if {[llength $argv] != 2} {
        fail "usage: liberty.tcl CORNER OUTPUT"
    }
    lassign $argv corner output
    set text [library $corner]
    file mkdir [file dirname $output]
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
    puts "liberty: wrote $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {liberty::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
