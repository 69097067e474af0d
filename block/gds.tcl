# ----------------------------------------------------------------------
# gds.tcl   Magic GDS of the routed test block
# ----------------------------------------------------------------------

set design   ipdex_block
set def      build/block/$design.def
set gds      build/block/$design.gds
set tech_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

proc fail {message} {
    puts stderr "gds: $message"
    exit 1
}

foreach path [list $def $tech_lef] {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
}

# ----------------------------------------------------------------------
# Cells and technology vias
# ----------------------------------------------------------------------

# Only the technology LEF is read, for its via definitions; the cells
# come from their .mag views, so the GDS holds every drawn shape.
foreach folder [lsort [glob -type d cells/*]] {
    addpath $folder
}
if {[catch {lef read $tech_lef} message]} {
    fail "lef read: $message"
}

# ----------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------

if {[catch {def read $def} message]} {
    fail "def read: $message"
}
load $design
select top cell

# Every instance must have found its .mag; Magic makes an empty cell
# for a name that it cannot find.
foreach cell [cellname list allcells] {
    if {$cell eq $design || [string match "(*" $cell]} {
        continue
    }
    if {![file isfile cells/$cell/$cell.mag]} {
        fail "cell $cell has no .mag view under cells/"
    }
}

file mkdir [file dirname $gds]
if {[catch {gds write $gds} message]} {
    fail "gds write: $message"
}
if {![file isfile $gds] || [file size $gds] == 0} {
    fail "$gds was not written"
}
puts "gds: wrote $gds"
quit -noprompt
