# ----------------------------------------------------------------------
# models.test   Return orders of the dynamic cells' Verilog models
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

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

test models-drxor2-ck-inputs-first {inputs return to null first: the output holds until CK falls} -body {
    models::states DRXOR2_CK inputs_first.evaluated inputs_first.a_null \
        inputs_first.held inputs_first.null
} -result {10 10 10 00}

test models-drxor2-ck-same-value {A again to the same value before CK falls keeps the output} -body {
    models::states DRXOR2_CK same_value.evaluated same_value.null
} -result {01 00}

test models-drxor2-ck-other-value {A again to the other value before CK falls gives X} -body {
    models::states DRXOR2_CK other_value.evaluated other_value.null
} -result {xx 00}

test models-drxor2-ck-illegal {both rails of a pair high gives X, and precharge clears it} -body {
    models::states DRXOR2_CK illegal.b illegal.null
} -result {xx 00}

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $models::out
}
cleanupTests
