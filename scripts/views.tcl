# ----------------------------------------------------------------------
# views.tcl   GDS and LEF views of one Magic cell
# ----------------------------------------------------------------------

namespace eval views {
    variable kit      ihp-sg13g2
    variable sections {checkpaint labels properties end}
    variable required {FIXED_BBOX LEFclass LEFsite MASKHINTS_PSD}
}

proc views::fail {message} {
    puts stderr "views: $message"
    exit 1
}

proc views::read_text {path} {
    if {![file isfile $path]} {
        fail "$path: no such layout"
    }
    if {[catch {open $path r} handle]} {
        fail "$path: $handle"
    }
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------
# Layout text
# ----------------------------------------------------------------------

# Every line of a leaf .mag must have one of the forms that Magic
# writes; anything else is a damaged file, which Magic would partly
# read without an error.
proc views::parse_mag {path text} {
    variable kit
    variable sections

    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "magic"} {
        fail "$path: line 1 is not 'magic'"
    }
    if {![regexp {^tech (\S+)$} [lindex $lines 1] -> tech]} {
        fail "$path: line 2 is not a 'tech' line"
    }
    if {$tech ne $kit} {
        fail "$path: drawn for kit '$tech', not $kit"
    }

    set ports  [dict create]
    set props  [dict create]
    set label  ""
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section ni $sections && [tech layers $section] eq ""} {
                fail "$path:$number: unknown layer '$section'"
            }
            continue
        }
        if {[regexp {^(magscale [0-9]+ [0-9]+|timestamp [0-9]+)$} $line]} {
            continue
        }
        if {[regexp {^rect -?[0-9]+ -?[0-9]+ -?[0-9]+ -?[0-9]+$} $line]} {
            continue
        }
        if {[regexp {^[fr]label (\S+) .* (\S+)$} $line -> layer label]} {
            continue
        }
        if {[regexp {^port ([0-9]+) [nsew]+ \S+ \S+$} $line -> index]} {
            if {$label eq ""} {
                fail "$path:$number: port line without a label"
            }
            if {[dict exists $ports $index] && [dict get $ports $index] ne $label} {
                fail "$path:$number: port $index is both [dict get $ports $index] and $label"
            }
            dict set ports $index $label
            continue
        }
        if {[regexp {^string (\S+) ?(.*)$} $line -> key value]} {
            dict set props $key $value
            continue
        }
        fail "$path:$number: unreadable line '$line'"
    }
    if {[lindex $lines end] ne "<< end >>"} {
        fail "$path: no '<< end >>' line"
    }
    return [list $ports $props]
}

proc views::check_properties {path props} {
    variable required
    foreach key $required {
        if {![dict exists $props $key]} {
            fail "$path: property $key is missing"
        }
    }
    foreach key {FIXED_BBOX MASKHINTS_PSD} {
        if {![regexp {^-?[0-9]+ -?[0-9]+ -?[0-9]+ -?[0-9]+$} [dict get $props $key]]} {
            fail "$path: property $key is not one rectangle"
        }
    }
}

# The ports of the .mag are numbered in the order of the .subckt line.
proc views::check_ports {path ports schematic} {
    set text [read_text $schematic]
    set name [file rootname [file tail $path]]
    if {![regexp -nocase -line "^\\.subckt\\s+$name\\s+(.*)$" $text -> names]} {
        fail "$schematic: no .subckt line for $name"
    }
    set index 0
    foreach port $names {
        incr index
        if {![dict exists $ports $index]} {
            fail "$path: no port label for $port (index $index)"
        }
        if {[dict get $ports $index] ne $port} {
            fail "$path: port $index is [dict get $ports $index], the schematic has $port"
        }
    }
    if {[dict size $ports] != $index} {
        fail "$path: [dict size $ports] port labels, the schematic has $index ports"
    }
}

# ----------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------

proc views::write {path out} {
    set name [file rootname [file tail $path]]
    set text [read_text $path]
    lassign [parse_mag $path $text] ports props
    check_properties $path $props
    check_ports $path $ports [file join [file dirname $path] $name.cdl]

    file mkdir [file join $out gds] [file join $out lef]
    set gds [file join $out gds $name.gds]
    set lef [file join $out lef $name.lef]
    file delete -force $gds $lef

    if {[catch {load [file rootname $path]} message]} {
        fail "$path: $message"
    }
    if {[cellname list self] ne $name} {
        fail "$path: loaded cell is '[cellname list self]', not $name"
    }
    if {[catch {gds write $gds} message]} {
        fail "$gds: $message"
    }
    if {[catch {lef write [file rootname $lef] -hide} message]} {
        fail "$lef: $message"
    }
    foreach view [list $gds $lef] {
        if {![file isfile $view] || [file size $view] == 0} {
            fail "$view was not written"
        }
    }
    puts "views: $name written to $gds and $lef"
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

foreach variable {MAG OUT} {
    if {![info exists ::env($variable)] || $::env($variable) eq ""} {
        views::fail "set $variable (the .mag file and the output folder)"
    }
}
if {[catch {views::write $::env(MAG) $::env(OUT)} message]} {
    views::fail $message
}
exit 0
