# ----------------------------------------------------------------------
# helpers.tcl   Shared procedures of the project's tests
# ----------------------------------------------------------------------

namespace eval helpers {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable python python3
    foreach name {PYTHON PYTHON_EXE} {
        if {[info exists ::env($name)] && $::env($name) ne ""} {
            set python $::env($name)
            break
        }
    }
    variable magic  [list magic -dnull -noconsole -rcfile \
        [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]]
    variable scratch [file join $root build tests]
    file mkdir $scratch
}

# Exit status and output of a command run from the project's root.
proc helpers::run {args} {
    variable root
    set here [pwd]
    cd $root
    set status [catch {exec {*}$args </dev/null 2>@1} output options]
    cd $here
    set code 0
    if {$status} {
        set code 1
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set code [lindex $error 2]
        }
    }
    return [list $code $output]
}

# The lines of a command's output that start with a prefix.
proc helpers::lines {output prefix} {
    set found {}
    foreach line [split $output \n] {
        if {[string match "$prefix*" $line]} {
            lappend found $line
        }
    }
    return $found
}

proc helpers::views {mag out} {
    variable magic
    lassign [run env MAG=$mag OUT=$out {*}$magic scripts/views.tcl] code output
    return [list $code [lines $output "views:"]]
}

proc helpers::gds {case} {
    variable python
    variable scratch
    set target [file join $scratch [file rootname [file tail $case]].gds]
    lassign [run $python tests/gds_from_text.py $case $target] code output
    if {$code} {
        error "gds_from_text.py failed on $case: $output"
    }
    return $target
}

proc helpers::edges {args} {
    variable python
    lassign [run $python scripts/edges.py {*}$args] code output
    return [list $code [lines $output "edges:"]]
}

proc helpers::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}
