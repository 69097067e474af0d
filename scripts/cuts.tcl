# ----------------------------------------------------------------------
# cuts.tcl   Least drawn contact and via sizes against cifout
# ----------------------------------------------------------------------

namespace eval cuts {
    variable kit       ihp-sg13g2
    variable style     gdsii
    variable sections  {checkpaint labels properties end}

    # tech file contents
    variable name      ""
    variable types     [dict create]
    variable contacts  {}
    variable aliases   [dict create]
    variable rules     [dict create]
    variable lambda_nm 0
}

# Exit status 1 is a fault in a cell; 2 is a check that could not run.
proc cuts::fail {message} {
    puts stderr "cuts: $message"
    exit 2
}

proc cuts::read_text {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    if {[catch {open $path r} handle]} {
        fail "$path: $handle"
    }
    if {[catch {read $handle} text]} {
        close $handle
        fail "$path: $text"
    }
    close $handle
    return $text
}

proc cuts::um {nm} {
    set text [format %.4f [expr {$nm / 1000.0}]]
    regsub {0$} $text {} text
    return $text
}

# ----------------------------------------------------------------------
# Technology file
# ----------------------------------------------------------------------

# Includes are read in place and a trailing backslash joins the next
# line, as in Magic's own reader.
proc cuts::tech_lines {path {top ""} {depth 0}} {
    if {$depth > 8} {
        fail "$path: includes nested more than 8 deep"
    }
    if {$top eq ""} {
        set top $path
    }
    set text [read_text $path]
    set lines  {}
    set number 0
    set held   ""
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        if {$held ne ""} {
            set line "$held $line"
            set held ""
        }
        if {[regexp {^(.*)\\$} $line -> head]} {
            set held $head
            continue
        }
        # comments and blank lines
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        # includes
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "include"} {
            set include [include_path $top $path [lindex $words 1] $number]
            lappend lines {*}[tech_lines $include $top [expr {$depth + 1}]]
            continue
        }
        lappend lines [list $path:$number $words]
    }
    return $lines
}

# Magic tries an include in its working folder and library path before
# the folder of the top tech file; only that folder is read here, so a
# stray copy in the working folder would be missed.
proc cuts::include_path {top from name number} {
    if {$name eq ""} {
        fail "$from:$number: include without a file name"
    }
    set folder [file dirname $top]
    foreach candidate [list $name.tech $name] {
        set path [file join $folder $candidate]
        if {[file isfile $path]} {
            return $path
        }
    }
    fail "$from:$number: include '$name' not found in $folder"
}

proc cuts::split_sections {lines} {
    set sections [dict create]
    set current ""
    foreach item $lines {
        lassign $item origin words
        if {$current eq ""} {
            if {[llength $words] != 1} {
                fail "$origin: unparsed line '$words' between sections"
            }
            set current [lindex $words 0]
            if {![dict exists $sections $current]} {
                dict set sections $current {}
            }
            continue
        }
        if {$words eq "end"} {
            set current ""
            continue
        }
        dict lappend sections $current $item
    }
    if {$current ne ""} {
        fail "section $current has no 'end'"
    }
    return $sections
}

proc cuts::read_types {items} {
    variable types
    foreach item $items {
        lassign $item origin words
        if {[llength $words] != 2} {
            fail "$origin: unparsed types line '$words'"
        }
        set names [split [lindex $words 1] ,]
        set long  [lindex $names 0]
        foreach synonym $names {
            dict set types $synonym $long
        }
    }
}

proc cuts::type_of {name origin} {
    variable types
    if {![dict exists $types $name]} {
        fail "$origin: '$name' is not a type of the types section"
    }
    return [dict get $types $name]
}

proc cuts::read_contacts {items} {
    variable contacts
    foreach item $items {
        lassign $item origin words
        if {[lindex $words 0] eq "stackable"} {
            continue
        }
        if {[llength $words] < 3} {
            fail "$origin: unparsed contact line '$words'"
        }
        foreach word $words {
            type_of $word $origin
        }
        lappend contacts [type_of [lindex $words 0] $origin]
    }
}

proc cuts::read_aliases {items} {
    variable aliases
    foreach item $items {
        lassign $item origin words
        if {[llength $words] != 2} {
            fail "$origin: unparsed aliases line '$words'"
        }
        dict set aliases [lindex $words 0] [list $origin [lindex $words 1]]
    }
}

# A contact belongs to a layer only where the layer names it, directly
# or through an alias, so *type is read as the type alone; Magic's
# reading adds every contact on the type and would put each via on its
# metal layers.
proc cuts::expand {list origin {layers {}} {depth 0}} {
    variable types
    variable aliases
    if {$depth > 16} {
        fail "$origin: aliases nested more than 16 deep at '$list'"
    }
    set found {}
    foreach word [split [string map {( "" ) ""} $list] ,] {
        regsub {/[^/]*$} $word {} word
        set word [string trimleft $word *]
        if {$word eq "" || [string index $word 0] eq "~"} {
            fail "$origin: unparsed type list '$list'"
        }
        if {[dict exists $aliases $word]} {
            lassign [dict get $aliases $word] from value
            lappend found {*}[expand $value $from $layers [expr {$depth + 1}]]
        } elseif {[dict exists $types $word]} {
            lappend found [dict get $types $word]
        } elseif {$word ni $layers && $word ne "space"} {
            fail "$origin: '$word' is neither a type, an alias nor a layer"
        }
    }
    return [lsort -unique $found]
}

# A squares line of one value is Magic's short form, with half of it
# as the border.
proc cuts::least_side {origin words} {
    set operator [lindex $words 0]
    set values   [lrange $words 1 end]
    foreach value $values {
        if {![string is integer -strict $value] || $value < 0} {
            fail "$origin: unparsed $operator line '$words'"
        }
    }
    # border and cut
    switch -- $operator/[llength $values] {
        squares/1 {
            set size   [lindex $values 0]
            set border [expr {$size / 2}]
        }
        squares/3 -
        squares-grid/3 {
            lassign $values border size
        }
        squares-grid/4 -
        squares-grid/5 {
            # A cut grid coarser than one unit can push the first cut
            # past a least-size area, so such a rule is not read.
            lassign $values border size spacing x y
            if {$x != 1 || ($y ne "" && $y != 1)} {
                fail "$origin: squares-grid on a cut grid is not read: '$words'"
            }
        }
        default {
            fail "$origin: unparsed $operator line '$words'"
        }
    }
    return [list [expr {2 * $border + $size}] [join $words]]
}

# A contact's rule is the first block of a cut layer (one with squares
# or slots) that names it with a squares line.  Each cut layer's
# small-array block comes before its large-array one, so this is the
# small-array rule.  A cut layer block without squares writes the
# contact as drawn, with no least side.
proc cuts::read_style {items} {
    variable style
    variable contacts
    variable rules

    # blocks of the style
    set blocks  {}
    set layers  {}
    set inside  0
    set block   {}
    foreach item $items {
        lassign $item origin words
        set keyword [lindex $words 0]
        if {$keyword eq "style"} {
            if {$block ne ""} {
                lappend blocks $block
                set block {}
            }
            set inside [expr {[lindex $words 1] eq $style}]
            continue
        }
        if {!$inside} {
            continue
        }
        switch -- $keyword {
            scalefactor {
                # Values are in centimicrons unless nanometers is given.
                set scale [lindex $words 1]
                if {![string is integer -strict $scale] || $scale <= 0} {
                    fail "$origin: unparsed scalefactor line '$words'"
                }
                set unit_nm [expr {"nanometers" in $words ? 1 : 10}]
                if {"angstroms" in $words} {
                    fail "$origin: scalefactor in angstroms is not read"
                }
                set lambda_nm [expr {$scale * $unit_nm}]
            }
            layer -
            templayer {
                if {$block ne ""} {
                    lappend blocks $block
                }
                set layer [lindex $words 1]
                set names [expand [lindex $words 2] $origin $layers]
                lappend layers $layer
                set block [dict create kind $keyword layer $layer types $names \
                    origin $origin least none rule ""]
            }
            squares -
            squares-grid -
            slots {
                if {$block eq ""} {
                    fail "$origin: $keyword outside a layer"
                }
                if {$keyword eq "slots"} {
                    dict set block least slots
                } elseif {[dict get $block least] eq "none"} {
                    lassign [least_side $origin $words] least rule
                    dict set block least $least
                    dict set block rule  $rule
                }
            }
        }
    }
    if {$block ne ""} {
        lappend blocks $block
    }
    if {$layers eq ""} {
        fail "no layers in cifoutput style $style"
    }
    if {![info exists lambda_nm]} {
        fail "no scalefactor in cifoutput style $style"
    }

    # cut layers
    set cuts {}
    foreach block $blocks {
        if {[dict get $block kind] eq "layer" && [dict get $block least] ne "none"} {
            lappend cuts [dict get $block layer]
        }
    }

    # rule of each contact
    foreach contact $contacts {
        set found ""
        foreach block $blocks {
            if {[dict get $block kind] ne "layer" || [dict get $block layer] ni $cuts
                    || $contact ni [dict get $block types]} {
                continue
            }
            if {[dict get $block least] ni {none slots}} {
                set found $block
                break
            }
            if {$found eq ""} {
                set found $block
            }
        }
        if {$found eq ""} {
            continue
        }
        set least [dict get $found least]
        if {$least eq "slots"} {
            set least unread
        } elseif {$least eq "none"} {
            set least ""
        } else {
            set least [expr {$least * $unit_nm}]
        }
        dict set rules $contact [dict create layer [dict get $found layer] \
            least $least rule [dict get $found rule] origin [dict get $found origin]]
    }
    return $lambda_nm
}

proc cuts::read_tech {path} {
    variable name
    variable style
    variable lambda_nm

    # sections
    set sections [split_sections [tech_lines $path]]
    foreach section {tech types contact cifoutput} {
        if {![dict exists $sections $section]} {
            fail "$path: no $section section"
        }
    }
    foreach item [dict get $sections tech] {
        lassign $item origin words
        if {[lindex $words 0] ni {format}} {
            set name [lindex $words 0]
        }
    }
    if {$name eq ""} {
        fail "$path: no technology name in the tech section"
    }
    read_types    [dict get $sections types]
    read_contacts [dict get $sections contact]
    if {[dict exists $sections aliases]} {
        read_aliases [dict get $sections aliases]
    }
    # output style
    set styles [lmap item [dict get $sections cifoutput] {
        lassign $item origin words
        if {[lindex $words 0] ne "style"} continue
        lindex $words 1
    }]
    if {$style ni $styles} {
        fail "$path: no cifoutput style $style"
    }
    set lambda_nm [read_style [dict get $sections cifoutput]]
}

# ----------------------------------------------------------------------
# Layout text
# ----------------------------------------------------------------------

# Contact rectangles in nm by type.  Every line must have a form that
# Magic writes, since Magic reads past a damaged line without an error.
proc cuts::read_mag {path} {
    variable name
    variable types
    variable contacts
    variable sections
    variable lambda_nm

    # header
    set text  [read_text $path]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "magic"} {
        fail "$path: line 1 is not 'magic'"
    }
    if {![regexp {^tech (\S+)$} [lindex $lines 1] -> tech]} {
        fail "$path: line 2 is not a 'tech' line"
    }
    if {$tech ne $name} {
        fail "$path: drawn for kit '$tech', not $name"
    }
    if {[lindex $lines end] ne "<< end >>"} {
        fail "$path: no '<< end >>' line"
    }

    # Magic saves in lambda units unless a magscale line says otherwise.
    set numerator   1
    set denominator 1
    set found  [dict create]
    set layer  ""
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {[regexp {^magscale ([0-9]+) ([0-9]+)$} $line -> numerator denominator]} {
            if {$layer ne "" || $numerator == 0 || $denominator == 0} {
                fail "$path:$number: unreadable magscale line '$line'"
            }
            continue
        }
        # sections and rectangles
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section in $sections} {
                set layer $section
            } elseif {[dict exists $types $section]} {
                set layer [dict get $types $section]
            } else {
                fail "$path:$number: unknown layer '$section'"
            }
            continue
        }
        if {[regexp {^rect (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)$} $line -> x1 y1 x2 y2]} {
            if {$layer eq "" || $x1 >= $x2 || $y1 >= $y2} {
                fail "$path:$number: unreadable line '$line'"
            }
            if {$layer in $contacts} {
                set box {}
                foreach value [list $x1 $y1 $x2 $y2] {
                    lappend box [expr {$value * $lambda_nm * $numerator / double($denominator)}]
                }
                dict lappend found $layer $box
            }
            continue
        }
        # labels, ports and properties
        if {[regexp {^(timestamp [0-9]+|[fr]label \S+ .* \S+|port [0-9]+ [nsew]+ \S+ \S+|string \S+ ?.*)$} $line]} {
            continue
        }
        if {[regexp {^(use|array|transform|box) } $line]} {
            fail "$path:$number: subcells are not read: '$line'"
        }
        fail "$path:$number: unreadable line '$line'"
    }
    return $found
}

# Rectangles of one layer block that touch along an edge are one area,
# whatever their types, since Magic places the cuts of an area at once.
# Items are {type box}; areas are {types bounding-box rectangle}.
proc cuts::areas {items} {
    # touching rectangles
    set count [llength $items]
    set group {}
    for {set index 0} {$index < $count} {incr index} {
        lappend group $index
    }
    for {set first 0} {$first < $count} {incr first} {
        lassign [lindex $items $first 1] ax1 ay1 ax2 ay2
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [lindex $items $second 1] bx1 by1 bx2 by2
            set across [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set along  [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$across < 0 || $along < 0 || ($across == 0 && $along == 0)} {
                continue
            }
            set from [lindex $group $second]
            set to   [lindex $group $first]
            set group [lmap value $group {expr {$value == $from ? $to : $value}}]
        }
    }

    # areas in the order drawn
    set roots {}
    foreach root $group {
        if {$root ni $roots} {
            lappend roots $root
        }
    }
    set areas {}
    foreach root $roots {
        set types {}
        set boxes {}
        foreach index [lsearch -all -exact $group $root] {
            lassign [lindex $items $index] type box
            if {$type ni $types} {
                lappend types $type
            }
            lappend boxes $box
        }
        lassign [bounds $boxes] box rectangle
        lappend areas [list $types $box $rectangle]
    }
    return $areas
}

# Coverage is tested on the grid of all edges, so overlaps count once.
proc cuts::bounds {boxes} {
    set xs {}
    set ys {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set box [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]

    # every grid cell covered
    for {set column 0} {$column < [llength $xs] - 1} {incr column} {
        set x [expr {([lindex $xs $column] + [lindex $xs $column+1]) / 2.0}]
        for {set row 0} {$row < [llength $ys] - 1} {incr row} {
            set y [expr {([lindex $ys $row] + [lindex $ys $row+1]) / 2.0}]
            set covered 0
            foreach piece $boxes {
                lassign $piece x1 y1 x2 y2
                if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} {
                    set covered 1
                    break
                }
            }
            if {!$covered} {
                return [list $box 0]
            }
        }
    }
    return [list $box 1]
}

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

# Faults of one cell, with the count of contact areas.  Magic fits the
# cuts of an area to its bounding box and keeps only cuts that lie in
# the area, so an area that is not a rectangle can get no cut although
# each of its parts is wide enough; such an area is a fault.  A contact
# that a CONTBAR mask hint makes Magic write as drawn is still held to
# the squares rule, so it can fail but never pass wrongly.
proc cuts::check_cell {path} {
    variable rules
    variable style

    # contacts by layer block
    set cell   [file rootname [file tail $path]]
    set groups [dict create]
    dict for {type boxes} [read_mag $path] {
        if {![dict exists $rules $type]} {
            fail "$path: contact type $type is written by no cut layer of cifoutput style $style"
        }
        if {[dict get $rules $type least] eq "unread"} {
            fail "$path: contact type $type is cut by a slots rule, which is not read"
        }
        foreach box $boxes {
            dict lappend groups [dict get $rules $type origin] [list $type $box]
        }
    }

    # areas against the least side
    set faults {}
    set count  0
    dict for {origin items} $groups {
        set least [dict get $rules [lindex $items 0 0] least]
        foreach area [areas $items] {
            incr count
            if {$least eq ""} {
                continue
            }
            lassign $area types box rectangle
            lassign $box x1 y1 x2 y2
            set where [format "%s %s %s %s %s um" [join $types +] \
                [um $x1] [um $y1] [um $x2] [um $y2]]
            # shape, then size
            if {!$rectangle} {
                lappend faults "$cell: $where is not a rectangle, so Magic may write no cut in it"
                continue
            }
            set width  [expr {$x2 - $x1}]
            set height [expr {$y2 - $y1}]
            if {$width < $least || $height < $least} {
                lappend faults [format "%s: %s is %s x %s, least side %s" \
                    $cell $where [um $width] [um $height] [um $least]]
            }
        }
    }
    return [list $count $faults]
}

proc cuts::show_rules {} {
    variable rules
    dict for {type entry} $rules {
        set layer  [dict get $entry layer]
        set least  [dict get $entry least]
        set origin [file tail [dict get $entry origin]]
        if {$least eq ""} {
            puts [format "cuts: rule %-16s %-6s %-26s no squares rule" $type $layer ""]
        } else {
            puts [format "cuts: rule %-16s %-6s %-26s least %s  %s" $type $layer \
                [dict get $entry rule] [um $least] $origin]
        }
    }
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

# arguments and kit
if {$argc == 0} {
    cuts::fail "usage: tclsh scripts/cuts.tcl --rules | MAG..."
}
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    cuts::fail "set PDK_ROOT to the folder that holds $cuts::kit"
}
set tech [file join $::env(PDK_ROOT) $cuts::kit libs.tech magic $cuts::kit.tech]
cuts::read_tech $tech

if {$argv eq "--rules"} {
    cuts::show_rules
    exit 0
}

# cells
set cells    0
set contacts 0
set faults   {}
foreach path $argv {
    lassign [cuts::check_cell $path] count found
    incr cells
    incr contacts $count
    lappend faults {*}$found
}
# report
foreach fault $faults {
    puts "cuts: $fault"
}
puts "cuts: $cells cells, $contacts contacts, [llength $faults] faults"
exit [expr {[llength $faults] > 0}]
