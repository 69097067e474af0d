# ----------------------------------------------------------------------
# models.test   Return orders of the dynamic cells' Verilog models
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $helpers::root char characterise.tcl]

namespace eval models {
    variable cases  tests/cases/models
    variable out    [file join $helpers::scratch models [pid]]
    variable printed {}
}

# {label outputs} of each line that a bench prints, or an error that
# names the step that failed.
proc models::run {cell bench} {
    variable cases
    variable out
    file mkdir $out
    set program [file join $out $cell.vvp]
    lassign [helpers::run iverilog -g2012 -o $program \
        $cases/$bench cells/$cell/$cell.v] code output
    if {$code} {
        error "iverilog failed on $bench: $output"
    }
    lassign [helpers::run vvp -n $program] code output
    if {$code} {
        error "vvp failed on $bench: $output"
    }
    set states {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+\.\S+|start) ([01xz]{2})$} $line -> label value]} {
            dict set states $label $value
        }
    }
    return $states
}

# The outputs Y_H Y_L printed under each label, in order.
proc models::states {cell args} {
    variable printed
    lmap label $args {
        if {![dict exists $printed $cell $label]} {
            error "the bench of $cell printed no state $label"
        }
        dict get $printed $cell $label
    }
}

dict set models::printed D4XOR2    [models::run D4XOR2 d4xor2_bench.v]
dict set models::printed DRXOR2_CK [models::run DRXOR2_CK drxor2_ck_bench.v]

# ----------------------------------------------------------------------
# D4XOR2
# ----------------------------------------------------------------------

test models-d4xor2-a-first {A returns to null first: the output holds until B is null} -body {
    models::states D4XOR2 start a_first.evaluated a_first.held a_first.null
} -result {00 10 10 00}

test models-d4xor2-b-first {B returns to null first: both outputs fall at once} -body {
    models::states D4XOR2 b_first.evaluated b_first.null b_first.both_null
} -result {01 00 00}

test models-d4xor2-b-arrives {B valid with A null evaluates nothing until A arrives} -body {
    models::states D4XOR2 b_arrives.waiting b_arrives.evaluated b_arrives.null
} -result {00 01 00}

test models-d4xor2-same-value {A again to the same value before B is null keeps the output} -body {
    models::states D4XOR2 same_value.evaluated same_value.null
} -result {01 00}

test models-d4xor2-other-value {A again to the other value before B is null gives X} -body {
    models::states D4XOR2 other_value.evaluated other_value.null
} -result {xx 00}

test models-d4xor2-gap {A null with B valid for 99.9 ns holds, for 100.1 ns gives X} -body {
    models::states D4XOR2 gap.inside gap.past gap.null gap.next
} -result {10 xx 00 01}

test models-d4xor2-gap-cycles {two parked spells of 60 ns in separate cycles do not add up} -body {
    models::states D4XOR2 gap.two_cycles
} -result {01}

test models-d4xor2-illegal {both rails of a pair high gives X, and precharge clears it} -body {
    models::states D4XOR2 illegal.a illegal.null illegal.b illegal.b_null
} -result {xx 00 xx 00}

# ----------------------------------------------------------------------
# DRXOR2_CK
# ----------------------------------------------------------------------

test models-drxor2-ck-precharge {inputs valid while CK is low evaluate when CK rises} -body {
    models::states DRXOR2_CK start precharge.valid precharge.evaluated precharge.null
} -result {00 00 01 00}

test models-drxor2-ck-inputs-first {inputs return to null first: the output holds while CK stays high} -body {
    models::states DRXOR2_CK inputs_first.evaluated inputs_first.a_null \
        inputs_first.held inputs_first.null
} -result {10 10 10 00}

test models-drxor2-ck-same-value {A again to the same value before CK falls keeps the output} -body {
    models::states DRXOR2_CK same_value.evaluated same_value.null
} -result {01 00}

test models-drxor2-ck-other-value {A again to the other value before CK falls gives X} -body {
    models::states DRXOR2_CK other_value.evaluated other_value.null
} -result {xx 00}

test models-drxor2-ck-hold {a pair null with CK high for 99.9 ns holds, for 100.1 ns gives X} -body {
    models::states DRXOR2_CK hold.inside hold.past hold.null hold.next
} -result {10 xx 00 01}

test models-drxor2-ck-hold-cycles {two parked spells of 60 ns in separate cycles do not add up} -body {
    models::states DRXOR2_CK hold.two_cycles
} -result {01}

test models-drxor2-ck-illegal {both rails of a pair high gives X, and precharge clears it} -body {
    models::states DRXOR2_CK illegal.b illegal.null
} -result {xx 00}

# ----------------------------------------------------------------------
# DRXOR2_CK held with CK high, against the extracted cell
# ----------------------------------------------------------------------

# The times in s at which each copy of drxor2_ck_loss.sp, the extracted
# DRXOR2_CK at the corner, loses its held output, as {AB seconds}.
proc models::losses {corner_name} {
    variable cases
    variable out
    set corner [char::corner $corner_name]
    set kit    [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set fields [list \
        @MODELS@    [file join $kit models cornerMOSlv.lib] \
        @OSDI@      [file join $kit osdi] \
        @PROCESS@   [dict get $corner process] \
        @TEMP@      [dict get $corner temp] \
        @VDD@       [dict get $corner vdd] \
        @VBN@       [dict get $corner vbn] \
        @DRXOR2_CK@ [file join $helpers::root build extracted DRXOR2_CK.spice] \
        @D4XOR2@    [file join $helpers::root build extracted D4XOR2.spice] \
        @STOP@      25u \
        @TMAX@      100n]
    set folder [file join $out loss_$corner_name]
    file mkdir $folder
    set deck [file join $folder deck.sp]
    set handle [open $deck w]
    puts -nonewline $handle [string map $fields [char::read_text $cases/drxor2_ck_loss.sp]]
    close $handle
    lassign [helpers::run env OMP_NUM_THREADS=1 ngspice -b $deck] code output
    if {$code || [regexp -line {^\s*(Error|ERROR|Fatal)\y|failed!} $output line]} {
        error "ngspice failed on $deck: [expr {[info exists line] ? $line : $output}]"
    }
    set vdd [dict get $corner vdd]
    set losses {}
    foreach copy {00 01 10 11} {
        foreach name [list held_$copy lost_$copy] {
            if {![regexp -line "^${name}\\s+=\\s+(\\S+)" $output -> value($name)]
                    || ![string is double -strict $value($name)]} {
                error "the loss deck at $corner_name gives no $name"
            }
        }
        if {$value(held_$copy) < 0.9 * $vdd} {
            error "copy $copy at $corner_name held no output at the pairs' null"
        }
        dict set losses $copy $value(lost_$copy)
    }
    return $losses
}

# The outputs of the model through the same sequence, 50 ns after the
# pairs' null and 10 ns after the netlist lost its held output, for
# each copy whose evaluated value the model still shows then.
proc models::still_held {corner_name} {
    variable cases
    variable out
    set program [file join $out drxor2_ck_loss.vvp]
    lassign [helpers::run iverilog -g2012 -o $program \
        $cases/drxor2_ck_loss_bench.v cells/DRXOR2_CK/DRXOR2_CK.v] code output
    if {$code} {
        error "iverilog failed on drxor2_ck_loss_bench.v: $output"
    }
    set misses {}
    dict for {copy lost} [losses $corner_name] {
        lassign [split $copy ""] a b
        set evaluated [lindex {10 01} [expr {$a == $b}]]
        set late [expr {round(($lost + 10e-9) * 1e12)}]
        lassign [helpers::run vvp -n $program +a=$a +b=$b +early=53000 +late=$late] code output
        if {$code || ![regexp -line {^early ([01xz]{2})$} $output -> early]
                || ![regexp -line {^late ([01xz]{2})$} $output -> later]} {
            error "vvp failed on copy $copy: $output"
        }
        if {$early ne $evaluated} {
            lappend misses "$copy shows $early 50 ns after the null, not $evaluated"
        }
        if {$later eq $evaluated} {
            lappend misses [format "%s still shows %s at %.2f us" $copy $later [expr {$late * 1e-6}]]
        }
    }
    return $misses
}

test models-drxor2-ck-loss {the model does not hold an output that the extracted cell has lost at ss} -body {
    models::still_held ss_vbn0
} -result {}

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $models::out
}
cleanupTests
