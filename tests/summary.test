# ----------------------------------------------------------------------
# summary.test   Table lookup and fan-out-of-four figures of summary.tcl
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $helpers::root char summary.tcl]

namespace eval cases {
    variable slews {1.0 2.0 4.0}
    variable loads {10.0 20.0}
    variable table {{1.0 3.0} {5.0 7.0} {9.0 19.0}}
    variable scratch [file join $helpers::scratch summary]
}

# ----------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------

test summary-lookup-grid {a grid point gives its own entry} -body {
    summary::lookup $cases::table $cases::slews $cases::loads 2.0 20.0
} -result 7.0

# The centre of the last cell is the mean of its corners:
# (5 + 7 + 9 + 19) / 4 = 10.
test summary-lookup-centre {the centre of a cell is the mean of its corners} -body {
    summary::lookup $cases::table $cases::slews $cases::loads 3.0 15.0
} -result 10.0

# Past the largest load the last segment runs on: at slew 1, load 30,
# 3 + (3 - 1) = 5.
test summary-lookup-past {past the end the end segment is extended} -body {
    summary::lookup $cases::table $cases::slews $cases::loads 1.0 30.0
} -result 5.0

# ----------------------------------------------------------------------
# Slowest arc
# ----------------------------------------------------------------------

test summary-slowest-first {the slower point is taken when it comes first} -body {
    dict get [summary::slowest {{delay 2e-10 arc B} {delay 1e-10 arc A}}] arc
} -result B

test summary-slowest-last {the slower point is taken when it comes last} -body {
    dict get [summary::slowest {{delay 1e-10 arc A} {delay 2e-10 arc B}}] arc
} -result B

test summary-slowest-none {no points fails} -body {
    summary::slowest {}
} -returnCodes error -result {summary: no points to choose the slowest of}

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

test summary-missing {a corner with no results fails} -body {
    set summary::folder [file join $cases::scratch absent]
    summary::cell nokit_corner INVBB_1
} -returnCodes error -match glob -result {characterise: *: no such file}

test summary-garbled {a result of another arc fails} -body {
    set folder [file join $cases::scratch garbled]
    file delete -force $folder
    file mkdir [file join $folder tt_vbn0 INVBB_1 A.Y.fall] [file join $folder tt_vbn0 INVBB_1 A.Y.rise]
    foreach arc {A.Y.fall A.Y.rise} {
        set handle [open [file join $folder tt_vbn0 INVBB_1 $arc result.tcl] w]
        puts $handle "cell INVBB_1 arc A.Y.fall"
        close $handle
    }
    set summary::folder $folder
    summary::cell tt_vbn0 INVBB_1
} -returnCodes error -match glob -result {summary: * is not the result of INVBB_1 A.Y.rise}

# ----------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------

# The inverter-fo4 deck simulates a chain of real inverters, each
# loaded by four of its kind, at tt.  The Liberty figures come from
# straight ramps and a lumped load, so they agree within 10 %, which
# still tells a factor of 2 apart.
test summary-fanout-bench {the FO4 delays of both inverters agree with the deck} -body {
    set summary::folder [file join $helpers::root build char]
    set folder [file join $cases::scratch fo4]
    lassign [helpers::run make inverter-fo4 FO4=$folder] code output
    if {$code} {
        return "inverter-fo4 failed: $output"
    }
    set found {}
    foreach cell {INVBB_1 INVBB_4} {
        set figures [summary::cell tt_vbn0 $cell]
        foreach edge {rise fall} {
            set name [string tolower $cell]_${edge}_ps
            if {![regexp -line "^$name = (\\S+)$" $output -> bench]} {
                return "no $name in the deck's output"
            }
            set liberty [expr {[dict get $figures $edge delay] * 1e12}]
            lappend found $cell $edge [expr {abs($liberty / $bench - 1) < 0.10}]
        }
    }
    set found
} -result {INVBB_1 rise 1 INVBB_1 fall 1 INVBB_4 rise 1 INVBB_4 fall 1}

set summary::folder [file join $helpers::root build char]
file delete -force $cases::scratch
cleanupTests
