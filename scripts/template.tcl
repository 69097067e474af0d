# ----------------------------------------------------------------------
# template.tcl   Row template procedures for Magic cell generators
# ----------------------------------------------------------------------

namespace eval template {
    variable site         0.48
    variable height       5.04
    variable extension    0.48

    # rails and tracks
    variable rail_half    0.22
    variable vbn_bottom   0.48
    variable vbn_top      0.78

    # wells
    variable strip_half   0.31
    variable nwell_bottom 2.40
    variable nwell_top    5.35
    variable nbl_bottom  -0.62

    # implant hint
    variable psd_bottom   2.40
    variable psd_top      5.35

    variable cell  ""
    variable width 0.0
    variable hint  {}
}

# ----------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------

proc template::um {value} {
    return [format %.3fum $value]
}

proc template::rect {type x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $type
}

# A port label on the whole shape, numbered in the order of the
# schematic's .subckt line.
proc template::pin {name index use direction type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    label $name FreeSans 0.1um 0 0 0 c $type
    port make $index
    port use $use
    port class $direction
}

# Magic writes a plain label on pwell as 40/25 text and reads it back
# onto the well, which names the isolated well without making a pin.
proc template::well_label {name type x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.1um 0 0 0 c $type
}

proc template::contact {type x y} {
    rect $type $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# ----------------------------------------------------------------------
# Cell frame
# ----------------------------------------------------------------------

# Rails, VBN track, boundary and LEF properties of a cell of the given
# number of sites.  Ports are numbered after the signal pins.
proc template::frame {name sites class first_port} {
    variable site
    variable height
    variable rail_half
    variable vbn_bottom
    variable vbn_top
    variable cell
    variable width
    variable hint
    variable psd_bottom
    variable psd_top

    set cell  $name
    set width [expr {$sites * $site}]
    set hint  [list 0.0 $psd_bottom $width $psd_top]
    cellname rename (UNNAMED) $name

    set vdd $first_port
    set vss [expr {$first_port + 1}]
    set vbn [expr {$first_port + 2}]

    # supply rails
    pin VSS $vss ground   bidirectional metal1 0 -$rail_half $width $rail_half
    pin VDD $vdd power    bidirectional metal1 0 [expr {$height - $rail_half}] \
        $width [expr {$height + $rail_half}]

    # body bias track
    pin VBN $vbn ground   bidirectional metal2 0 $vbn_bottom $width $vbn_top

    property FIXED_BBOX "0 0 $width $height"
    property LEFclass $class
    property LEFsite ipdex_site
    property LEFsymmetry "X Y"
}

# NWell strip at the VSS edge, PMOS NWell, nBuLay and the isolated
# p-well between them, from x_left to x_right.
proc template::wells {x_left x_right} {
    variable strip_half
    variable nwell_bottom
    variable nwell_top
    variable nbl_bottom

    rect dnwell $x_left $nbl_bottom $x_right $nwell_top
    rect nwell  $x_left -$strip_half $x_right $strip_half
    rect nwell  $x_left $nwell_bottom $x_right $nwell_top

    # The p-well below the strip is the flipped row's well in a block,
    # so it carries the same plain VBN label as this row's well.
    rect pwell $x_left $strip_half $x_right $nwell_bottom
    rect pwell $x_left $nbl_bottom $x_right -$strip_half
    well_label VBN pwell $x_left $strip_half $x_right $nwell_bottom
    well_label VBN pwell $x_left $nbl_bottom $x_right -$strip_half
}

# The usual wells of a row cell, 0.48 um past each side.
proc template::row_wells {} {
    variable extension
    variable width
    wells -$extension [expr {$width + $extension}]
}

# The VDD port label on the PMOS NWell; index as the rail's.
proc template::nwell_port {index} {
    variable width
    variable nwell_bottom
    variable height
    box [um 0] [um $nwell_bottom] [um $width] [um $height]
    label VDD FreeSans 0.1um 0 0 0 c nwell
    port make $index
    port use power
    port class bidirectional
}

# The pSD hint rectangle, when it is not the full-width default.
proc template::psd_hint {x1 y1 x2 y2} {
    variable hint
    set hint [list $x1 $y1 $x2 $y2]
}

# ----------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------

# Magic 8.3.629 saves a MASKHINTS_PSD property set by the property
# command as an empty string, so the hint line is written into the
# saved text, in the file's own units.
proc template::save {generator} {
    variable cell
    variable hint

    set out build
    if {[info exists ::env(OUT)] && $::env(OUT) ne ""} {
        set out $::env(OUT)
    }
    file mkdir [file join $out mag]
    set path [file join $out mag $cell.mag]

    property GENERATOR $generator
    select top cell
    file delete -force $path
    ::magic::save [file rootname $path]

    set handle [open $path r]
    set text [read $handle]
    close $handle

    # Magic saves in 10 nm units unless a magscale line says otherwise.
    set per_um 100.0
    if {[regexp -line {^magscale ([0-9]+) ([0-9]+)$} $text -> numerator denominator]} {
        set per_um [expr {100.0 * $denominator / $numerator}]
    }
    set units {}
    foreach value $hint {
        lappend units [expr {round($value * $per_um)}]
    }

    set line "string MASKHINTS_PSD [join $units]"
    set marker "<< properties >>\n"
    set at [string first $marker $text]
    if {$at < 0} {
        error "template: no properties section in $path"
    }
    set at [expr {$at + [string length $marker]}]
    set text "[string range $text 0 [expr {$at - 1}]]$line\n[string range $text $at end]"

    # A fixed timestamp keeps the generated file stable between runs.
    regsub -line {^timestamp [0-9]+$} $text {timestamp 0} text

    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
