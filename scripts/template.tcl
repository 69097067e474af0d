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
# Contacts, vias and mirrored shapes
# ----------------------------------------------------------------------

# The x of a point mirrored about the cell's centre line.
proc template::mirror {x} {
    variable width
    return [expr {$width - $x}]
}

# A rectangle and its mirror image.
proc template::both {type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    rect $type [mirror $x2] $y1 [mirror $x1] $y2
}

# A Via1 with its lower left corner at x y.  Magic writes no cut for a
# via under 0.20, so the via is 0.20 square; Metal1 extends 0.005 all
# round and 0.05 along m1, Metal2 0.045 along m2 (x or y).
proc template::via {x y m1 m2} {
    set x2 [expr {$x + 0.20}]
    set y2 [expr {$y + 0.20}]
    set ax [expr {$m1 eq "x" ? 0.05 : 0.005}]
    set ay [expr {$m1 eq "y" ? 0.05 : 0.005}]
    rect metal1 [expr {$x - $ax}] [expr {$y - $ay}] [expr {$x2 + $ax}] [expr {$y2 + $ay}]
    set bx [expr {$m2 eq "x" ? 0.045 : 0.0}]
    set by [expr {$m2 eq "y" ? 0.045 : 0.0}]
    rect metal2 [expr {$x - $bx}] [expr {$y - $by}] [expr {$x2 + $bx}] [expr {$y2 + $by}]
    rect via1 $x $y $x2 $y2
}

# Erases a layer from a rectangle and its mirror image.
proc template::both_erase {type x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    erase $type
    box [um [mirror $x2]] [um $y1] [um [mirror $x1]] [um $y2]
    erase $type
}

proc template::both_via {x y m1 m2} {
    via $x $y $m1 $m2
    via [mirror [expr {$x + 0.20}]] $y $m1 $m2
}

# A 0.30 square of poly from x1 y1 with its contact in the middle.
proc template::pad {x1 y1} {
    rect poly $x1 $y1 [expr {$x1 + 0.30}] [expr {$y1 + 0.30}]
    contact pc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
}

proc template::both_pad {x1 y1} {
    pad $x1 $y1
    pad [mirror [expr {$x1 + 0.30}]] $y1
}

# ----------------------------------------------------------------------
# Device strips
# ----------------------------------------------------------------------

namespace eval template {
    variable rules [dict create \
        contact         0.16 \
        contact_pitch   0.34 \
        diff_enclosure  0.07 \
        contact_to_gate 0.11 \
        gate_length     0.13 \
        gate_space      0.18 \
        poly_to_diff    0.07 \
        endcap          0.18 \
        drain_extension 0.23 \
        poly_area       0.09 \
        metal_end       0.05]
}

# One diffusion strip from x, bottom at y.  Items alternate nodes and
# gates.  A node is {net ?contacts? ?length?}: contacts is the number
# of contact rows from the bottom (0 for a shared node between series
# gates, default as many as fit) and length the node's own length.  A
# gate is {net width}.  Returns a dict of gate left edges and node
# contact centres, in the order given.
proc template::strip {type x y items} {
    variable rules
    dict with rules {}

    if {$type eq "n"} {
        set diff ndiff
        set cont ndc
    } else {
        set diff pdiff
        set cont pdc
    }
    if {[llength $items] % 2 == 0} {
        error "strip: items must start and end with a node"
    }

    # widths of the gates on each side of every node
    set count [expr {([llength $items] + 1) / 2}]
    set gates {}
    for {set index 1} {$index < [llength $items]} {incr index 2} {
        lappend gates [lindex $items $index 1]
    }

    set nodes   {}
    set lefts   {}
    set cursor  $x
    for {set node 0} {$node < $count} {incr node} {
        lassign [lindex $items [expr {2 * $node}]] net contacts length
        set left_width  [expr {$node > 0 ? [lindex $gates [expr {$node - 1}]] : 0.0}]
        set right_width [expr {$node < $count - 1 ? [lindex $gates $node] : 0.0}]
        set end [expr {$node == 0 || $node == $count - 1}]

        # node length
        if {$contacts eq ""} {
            set contacts -1
        }
        if {$length eq ""} {
            if {$contacts == 0 && $left_width == $right_width} {
                set length $gate_space
            } elseif {$contacts == 0} {
                set length [expr {$drain_extension + $poly_to_diff}]
            } elseif {$end} {
                set length [expr {$contact_to_gate + $contact + $diff_enclosure}]
            } else {
                set length [expr {2 * $contact_to_gate + $contact}]
            }
        }
        set node_left  $cursor
        set node_right [expr {$cursor + $length}]

        # Diffusion steps 0.07 short of a narrower neighbour's poly, and
        # the taller part still extends 0.23 past its own gate (Act.c).
        set tall [expr {max($left_width, $right_width)}]
        set low  [expr {$end ? $tall : min($left_width, $right_width)}]
        rect $diff $node_left $y $node_right [expr {$y + $low}]
        if {$tall > $low} {
            if {$left_width > $right_width} {
                rect $diff $node_left $y [expr {$node_right - $poly_to_diff}] [expr {$y + $tall}]
            } else {
                rect $diff [expr {$node_left + $poly_to_diff}] $y $node_right [expr {$y + $tall}]
            }
        }

        # contacts from the bottom, within the lower side
        set centre [expr {$end && $node == 0 ? $node_right - $contact_to_gate - $contact / 2.0 \
                        : $end ? $node_left + $contact_to_gate + $contact / 2.0 \
                        : ($node_left + $node_right) / 2.0}]
        set fit [expr {int(($low - 2 * $diff_enclosure - $contact) / $contact_pitch + 1e-6) + 1}]
        if {$contacts < 0 || $contacts > $fit} {
            if {$contacts > $fit} {
                error "strip: node $node ($net) holds $fit contact rows, not $contacts"
            }
            set contacts $fit
        }
        set top $y
        for {set row 0} {$row < $contacts} {incr row} {
            set bottom [expr {$y + $diff_enclosure + $row * $contact_pitch}]
            contact $cont [expr {$centre - $contact / 2.0}] $bottom
            set top [expr {$bottom + $contact}]
        }
        if {$contacts > 0} {
            rect metal1 [expr {$centre - $contact / 2.0}] \
                [expr {$y + $diff_enclosure - $metal_end}] \
                [expr {$centre + $contact / 2.0}] [expr {$top + $metal_end}]
        }
        lappend nodes [list $net $centre [expr {$y + $diff_enclosure - $metal_end}] \
            [expr {$top + $metal_end}]]

        # gate to the right
        if {$node < $count - 1} {
            set width [lindex $gates $node]
            set gate_left $node_right
            rect $diff $gate_left $y [expr {$gate_left + $gate_length}] [expr {$y + $width}]
            # A narrow gate's poly grows away from the channel to its
            # least area (Gat.e).
            set reach [expr {max($endcap, ceil(($poly_area / $gate_length - $width - $endcap) / 0.005) * 0.005)}]
            if {$type eq "n"} {
                rect poly $gate_left [expr {$y - $reach}] [expr {$gate_left + $gate_length}] \
                    [expr {$y + $width + $endcap}]
            } else {
                rect poly $gate_left [expr {$y - $endcap}] [expr {$gate_left + $gate_length}] \
                    [expr {$y + $width + $reach}]
            }
            lappend lefts $gate_left
            set cursor [expr {$gate_left + $gate_length}]
        }
    }
    return [dict create gates $lefts nodes $nodes end $node_right]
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
