# ----------------------------------------------------------------------
# all.tcl   Runs the project's own tests
# ----------------------------------------------------------------------

package require tcltest 2.5

# The test files share this interpreter, so the runner keeps its own
# names in a namespace of its own.
namespace eval all {
    variable tests [file dirname [file normalize [info script]]]
    variable root  [file dirname $tests]
    variable log   [file join $root build tests tcltest.log]
}
cd $all::root
file mkdir build/tests
file delete -force $all::log

tcltest::configure -testdir $all::tests -file *.test -singleproc 1 \
    -outfile $all::log -verbose {pass fail error}
tcltest::runAllTests
cd $all::root
set log   $all::log
set tests $all::tests

# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

set handle [open $log r]
set text [read $handle]
close $handle

set passed [regexp -all -line {^\+\+\+\+ \S+ PASSED} $text]
set failed [regexp -all -inline -line {^==== (\S+) FAILED} $text]
set failed [lmap {line name} $failed {set name}]

# A known miss is listed with its reason in tests/misses; it is run and
# reported, and only a failure not on that list fails the run.
set misses {}
set handle [open [file join $tests misses] r]
foreach line [split [read $handle] \n] {
    if {[regexp {^([^#\s]\S*)\s} $line -> name]} {
        lappend misses $name
    }
}
close $handle

set status 0
foreach name $failed {
    if {$name in $misses} {
        puts "listed miss: $name"
    } else {
        puts "FAILED: $name"
        set status 1
    }
}
foreach name $misses {
    if {$name ni $failed} {
        puts "listed miss $name passed: take it off tests/misses"
        set status 1
    }
}
if {[regexp -line {^Test files exiting with errors:} $text]} {
    puts "a test file stopped with an error (see $log)"
    set status 1
}
puts "$passed passed, [llength $failed] failed"
exit $status
