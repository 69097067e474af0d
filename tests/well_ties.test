# ----------------------------------------------------------------------
# well_ties.test   Wells, VBN trace and tie distance of block/well_ties.py
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Test bodies share the global level with tests/all.tcl, so these
# tests keep their names in ties.
namespace eval ties {
    variable cases   tests/cases/well_ties
    variable block   build/block/ipdex_block.gds
    variable scratch [file join $helpers::scratch well_ties [pid]]
    variable failed  $::tcltest::numTests(Failed)
    file mkdir $scratch
}

proc ties::gds {name} {
    variable cases
    variable scratch
    set target [file join $scratch $name.gds]
    lassign [helpers::run $helpers::python tests/gds_from_text.py \
        $cases/$name.txt $target] code output
    if {$code} {
        error "gds_from_text.py failed on $name: $output"
    }
    return $target
}

proc ties::run {args} {
    lassign [helpers::run $helpers::python block/well_ties.py {*}$args] code output
    return [list $code [helpers::lines $output "well_ties:"]]
}

proc ties::check {name} {
    return [run [gds $name]]
}

# The x extents of a layer's rectangles in a case, in file order.
proc ties::spans {name layer} {
    variable cases
    set handle [open $cases/$name.txt r]
    set spans {}
    foreach line [split [read $handle] \n] {
        if {[lindex $line 0] eq $layer} {
            lappend spans [list [lindex $line 1] [lindex $line 3]]
        }
    }
    close $handle
    return $spans
}

# ----------------------------------------------------------------------
# Wells and ties
# ----------------------------------------------------------------------

test well_ties-clean {two rows with a tie each joined to the Metal4 pin pass} -body {
    ties::check clean
} -result {0 {{well_ties: 2 wells, 2 ties, 0 faults}}}

test well_ties-no-tie {a well without a ptap1 fails} -body {
    ties::check no_tie
} -result {1 {{well_ties: well at 0.000 7.680: no ptap1 joined to VBN} {well_ties: 2 wells, 1 ties, 1 faults}}}

test well_ties-cut-stack {a tie with Cont and Metal1 but no Via2 and Via3 to the strap fails} -body {
    ties::check cut_stack
} -result {1 {{well_ties: well at 0.000 7.680: no ptap1 joined to VBN} {well_ties: 2 wells, 1 ties, 1 faults}}}

test well_ties-touching-via {a Via3 that only touches the strap's edge joins nothing} -body {
    ties::check touching_via
} -result {1 {{well_ties: well at 0.000 7.680: no ptap1 joined to VBN} {well_ties: 2 wells, 1 ties, 1 faults}}}

test well_ties-subcell-text {a subcell VBN text on a floating Metal2 track joins nothing} -body {
    ties::check subcell_text
} -result {1 {{well_ties: well at 0.000 7.680: no ptap1 joined to VBN} {well_ties: 2 wells, 1 ties, 1 faults}}}

test well_ties-strip {a nBuLay strip below the bottom row is not a well} -body {
    ties::check strip
} -result {0 {{well_ties: 2 wells, 2 ties, 0 faults}}}

# ----------------------------------------------------------------------
# Tie distance
# ----------------------------------------------------------------------

test well_ties-limit-inside {N+ active 19.90 um from the tie passes} -body {
    ties::check limit_inside
} -result {0 {{well_ties: 2 wells, 2 ties, 0 faults}}}

test well_ties-limit-past {N+ active 20.10 um from the tie fails past 21.50} -body {
    ties::check limit_past
} -result {1 {{well_ties: well at 0.000 0.310: N+ active at 21.500 0.760 more than 20.00 um from a tie} {well_ties: 2 wells, 2 ties, 1 faults}}}

# Row 0's ptap1 is the first Activ rectangle of each case and its N+
# active the second; a fault starts 20.00 um past the ptap1's right edge.
test well_ties-hand {the verdicts and the fault's x follow from the drawn distances} -body {
    set found {}
    foreach name {limit_inside limit_past} {
        lassign [ties::spans $name 1/0] tie nplus
        set distance [expr {[lindex $nplus 1] - [lindex $tie 1]}]
        set expected [expr {$distance > 20.0 ? 1 : 0}]
        lassign [ties::check $name] code lines
        lappend found [format %.2f $distance] [expr {$code == $expected}]
        if {$code} {
            set edge [format %.3f [expr {[lindex $tie 1] + 20.0}]]
            lappend found [regexp "N\\+ active at $edge " [lindex $lines 0]]
        }
    }
    set found
} -result {19.90 1 20.10 1 1}

test well_ties-worst-upper {the far N+ active is found in the upper well} -body {
    ties::check worst_upper
} -result {1 {{well_ties: well at 0.000 7.680: N+ active at 21.500 8.580 more than 20.00 um from a tie} {well_ties: 2 wells, 2 ties, 1 faults}}}

test well_ties-worst-lower {the far N+ active is found in the lower well} -body {
    ties::check worst_lower
} -result {1 {{well_ties: well at 0.000 0.310: N+ active at 21.500 0.760 more than 20.00 um from a tie} {well_ties: 2 wells, 2 ties, 1 faults}}}

test well_ties-nearest-right {the nearer tie on the right counts} -body {
    ties::check nearest_right
} -result {0 {{well_ties: 2 wells, 3 ties, 0 faults}}}

test well_ties-nearest-left {the nearer tie on the left counts} -body {
    ties::check nearest_left
} -result {0 {{well_ties: 2 wells, 3 ties, 0 faults}}}

# ----------------------------------------------------------------------
# Pin and input
# ----------------------------------------------------------------------

test well_ties-no-pin {no VBN text in the top cell fails} -body {
    ties::check no_pin
} -result {1 {{well_ties: no VBN text in the top cell} {well_ties: well at 0.000 0.310: no ptap1 joined to VBN} {well_ties: well at 0.000 7.680: no ptap1 joined to VBN} {well_ties: 2 wells, 0 ties, 3 faults}}}

test well_ties-pin-off-metal {a VBN text on no Metal4 fails} -body {
    ties::check pin_off_metal
} -result {1 {{well_ties: VBN text at 10.000 5.040 on 50/2 lies on no 50/0} {well_ties: well at 0.000 0.310: no ptap1 joined to VBN} {well_ties: well at 0.000 7.680: no ptap1 joined to VBN} {well_ties: 2 wells, 0 ties, 3 faults}}}

test well_ties-no-wells {a GDS without a hole in NWell is refused} -body {
    ties::check no_wells
} -match glob -result {2 {{well_ties: *no_wells.gds: no isolated p-well (no hole of NWell over nBuLay)}}}

test well_ties-missing {a missing GDS is refused} -body {
    ties::run build/tests/ABSENT.gds
} -result {2 {{well_ties: build/tests/ABSENT.gds: no such file}}}

test well_ties-garbled {a text file named .gds is refused} -body {
    set garbled [file join $ties::scratch garbled.gds]
    file copy -force $ties::cases/clean.txt $garbled
    ties::run $garbled
} -match glob -result {2 {{well_ties: *garbled.gds: not a GDS (no HEADER record)}}}

test well_ties-truncated {a GDS cut in half is refused} -body {
    set handle [open [ties::gds clean] rb]
    set data [read $handle]
    close $handle
    set truncated [file join $ties::scratch truncated.gds]
    set handle [open $truncated wb]
    puts -nonewline $handle [string range $data 0 [expr {[string length $data] / 2}]]
    close $handle
    lindex [ties::run $truncated] 0
} -result 2

test well_ties-arguments {a wrong argument count is refused} -body {
    list [lindex [ties::run] 0] [lindex [ties::run [ties::gds clean] extra] 0]
} -result {2 2}

# ----------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------

# Copies a block GDS and deletes the Via2 and Via3 shapes on the VBN
# track of the middle row of TAPBB. Vias held in a subcell are flattened
# into the top cell first, without the subcell's texts, so that no
# subcell label turns into a top-level pin.
set ties::cut {
import sys
import klayout.db as db

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()

track = layout.find_layer(10, 0)
bands = set()
shapes = top.begin_shapes_rec(track)
while not shapes.at_end():
    if shapes.cell().name == "TAPBB":
        box = shapes.shape().bbox().transformed(shapes.trans())
        bands.add((box.bottom, box.top))
    shapes.next()
bands = sorted(bands)
if len(bands) < 3:
    raise SystemExit(f"cut: {len(bands)} rows of TAPBB, expected three or more")
low, high = bands[len(bands) // 2]
band = db.Box(top.bbox().left, low, top.bbox().right, high)

def top_texts():
    return {(index, shape.text_string, shape.text.x, shape.text.y)
            for index in layout.layer_indexes()
            for shape in top.shapes(index).each(db.Shapes.STexts)}

vias = [layout.find_layer(29, 0), layout.find_layer(49, 0)]
vias = [index for index in vias if index is not None]
def holder():
    for index in vias:
        shapes = top.begin_shapes_rec_overlapping(index, band)
        while not shapes.at_end():
            if shapes.cell_index() != top.cell_index():
                return shapes.path()[0].cell_inst()
            shapes.next()
    return None

before = top_texts()
for _ in range(top.child_instances() + 1):
    held = holder()
    if held is None:
        break
    for instance in top.each_inst():
        if instance.cell_inst == held:
            instance.flatten()
            break
if holder() is not None:
    raise SystemExit("cut: vias in the band stay in subcells")
for index in layout.layer_indexes():
    for shape in list(top.shapes(index).each(db.Shapes.STexts)):
        key = (index, shape.text_string, shape.text.x, shape.text.y)
        if key not in before:
            shape.delete()

deleted = 0
for index in vias:
    for shape in list(top.shapes(index).each_overlapping(band)):
        box = shape.bbox()
        if low <= box.bottom and box.top <= high:
            shape.delete()
            deleted += 1
layout.write(target)
print(f"cut: {deleted} vias deleted between y {low * layout.dbu:.3f} and {high * layout.dbu:.3f}")
}

test well_ties-block {the routed block passes} -body {
    if {![file isfile $ties::block]} {
        return "no block GDS at $ties::block"
    }
    lassign [ties::run $ties::block] code lines
    list $code [regexp {^well_ties: ([3-9]|\d\d+) wells, \d+ ties, 0 faults$} [lindex $lines end]]
} -result {0 1}

test well_ties-block-cut {the routed block without one row's Via2 and Via3 fails in that row only} -body {
    if {![file isfile $ties::block]} {
        return "no block GDS at $ties::block"
    }
    set copy [file join $ties::scratch ipdex_block_cut.gds]
    lassign [helpers::run $helpers::python -c $ties::cut $ties::block $copy] code output
    if {$code || ![regexp {cut: ([1-9]\d*) vias deleted} $output]} {
        return "no vias deleted: $output"
    }
    lassign [ties::run $copy] code lines
    list $code [llength $lines] [regexp {: no ptap1 joined to VBN$} [lindex $lines 0]] \
        [regexp {, 1 faults$} [lindex $lines end]]
} -result {1 2 1 1}

if {$::tcltest::numTests(Failed) == $ties::failed} {
    file delete -force $ties::scratch
}
cleanupTests
