# ----------------------------------------------------------------------
# flow.tcl   OpenROAD place and route of the test block
# ----------------------------------------------------------------------

set start [clock milliseconds]

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

set design        ipdex_block
set out           build/block
set tech_lef      $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set cell_lefs     [lsort [glob lef/*.lef]]

# floorplan in um; the core's lower edge sits on the 5.04 row grid
set site_width    0.48
set row_height    5.04
set rows          3
set row_sites     160
set margin_x      9.60
set margin_y      10.08

# taps and end caps
set tap_master    TAPBB
set end_master    ENDBB
set fill_master   FILLBB
set tap_pitch     80
set tie_reach     20.0

# VBN strap
set strap_width   0.30
set pad_width     0.60
set pad_height    0.30
set track_centre  0.63
set via_x         0.48

# supply straps on TopMetal1
set supply_width  2.20
set supply_pitch  38.40
set supply_offset 4.80
set supply_gap    8.00

file mkdir $out
set_thread_count 1

# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------

read_lef $tech_lef
read_lef lef/ipdex_site.lef
foreach lef $cell_lefs {
    if {[file tail $lef] ne "ipdex_site.lef"} {
        read_lef $lef
    }
}
read_verilog block/$design.v
link_design $design

set block [ord::get_db_block]
set tech  [[ord::get_db] getTech]
set units [$block getDbUnitsPerMicron]

proc dbu {value} {
    return [expr {round($value * $::units)}]
}

proc layer {name} {
    set found [$::tech findLayer $name]
    if {$found eq "NULL" || $found eq ""} {
        error "flow: no layer $name in the technology LEF"
    }
    return $found
}

proc master {name} {
    set found [[ord::get_db] findMaster $name]
    if {$found eq "NULL" || $found eq ""} {
        error "flow: no cell $name in the LEF"
    }
    return $found
}

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

set core_width  [expr {$row_sites * $site_width}]
set core_height [expr {$rows * $row_height}]
set die_width   [expr {$core_width + 2 * $margin_x}]
set die_height  [expr {$core_height + 2 * $margin_y}]

if {abs($margin_y / $row_height - round($margin_y / $row_height)) > 1e-9} {
    error "flow: the core's lower edge $margin_y is off the $row_height row grid"
}

initialize_floorplan -site ipdex_site \
    -die_area  [list 0 0 $die_width $die_height] \
    -core_area [list $margin_x $margin_y \
                    [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]

# OpenROAD moves an off-grid core up by a whole row without an error,
# so the rows are counted and the first one is placed where it was asked.
set made [$block getRows]
if {[llength $made] != $rows} {
    error "flow: [llength $made] rows made, $rows asked"
}
set lowest [lindex [lsort -integer [lmap row $made {lindex [$row getOrigin] 1}]] 0]
if {$lowest != [dbu $margin_y]} {
    error "flow: the lowest row starts at [expr {$lowest / double($units)}], not $margin_y"
}

make_tracks

# ----------------------------------------------------------------------
# End caps and taps
# ----------------------------------------------------------------------

place_endcaps -left_edge $end_master -right_edge $end_master

# Tap columns sit at the 80-site pitch in straight columns in every row,
# centred on the row.  OpenROAD's tapcell staggers the inner rows, so
# the taps are placed with odb.
set tap      [master $tap_master]
set end_cell [master $end_master]
set tap_sites [expr {[$tap getWidth] / [dbu $site_width]}]
set end_sites [expr {[$end_cell getWidth] / [dbu $site_width]}]
set inner     [expr {$row_sites - 2 * $end_sites}]
set reach     [expr {int(floor($tie_reach / $site_width))}]
set columns   [expr {max(1, int(ceil(($inner - 2.0 * $reach) / $tap_pitch)) + 1)}]
set first     [expr {($row_sites - $tap_pitch * ($columns - 1) - $tap_sites) / 2}]

set tap_columns {}
for {set column 0} {$column < $columns} {incr column} {
    lappend tap_columns [expr {$first + $column * $tap_pitch}]
}

# distance from the first active site at each end to the nearest tie
set centre_left  [expr {([lindex $tap_columns 0] + $tap_sites / 2.0 - $end_sites) * $site_width}]
set centre_right [expr {($row_sites - $end_sites - [lindex $tap_columns end] - $tap_sites / 2.0) * $site_width}]
foreach distance [list $centre_left $centre_right] {
    if {$distance > $tie_reach} {
        error "flow: a row end lies [format %.2f $distance] um from its tie, over $tie_reach um"
    }
}
puts [format "flow: tap columns at sites %s, ends %.2f and %.2f um from a tie" \
    [join $tap_columns ", "] $centre_left $centre_right]

set row_list [lsort -command {apply {{a b} {
    expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
}}} [$block getRows]]

set index 0
foreach row $row_list {
    lassign [$row getOrigin] row_x row_y
    foreach column $tap_columns {
        set instance [odb::dbInst_create $block $tap "tap_${index}_$column"]
        $instance setOrient [$row getOrient]
        $instance setLocation [expr {$row_x + $column * [dbu $site_width]}] $row_y
        $instance setPlacementStatus FIRM
    }
    incr index
}

# ----------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------

set vbn [odb::dbNet_create $block VBN]
$vbn setSpecial
$vbn setSigType GROUND

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VBN -pin_pattern {^VBN$}
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins TopMetal1
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core -layer TopMetal1 -width $supply_width \
    -pitch $supply_pitch -offset $supply_offset -spacing $supply_gap
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
pdngen

# ----------------------------------------------------------------------
# VBN straps
# ----------------------------------------------------------------------

# Pdngen cannot drop vias onto a cell's pin track, so each tap column
# gets a Metal4 strap with a Via2 and Via3 stacked on TAPBB's Via1 at
# every row's track.  The Metal3 pad meets Metal3's least area.
set metal3 [layer Metal3]
set metal4 [layer Metal4]
set via2   [$tech findVia Via2_XX]
set via3   [$tech findVia Via3_XX]
if {$via2 eq "NULL" || $via3 eq "NULL"} {
    error "flow: Via2_XX or Via3_XX missing from the technology LEF"
}

set wire [odb::dbSWire_create $vbn ROUTED]
set core_top [expr {$margin_y + $core_height}]
set strap_half [expr {$strap_width / 2}]
set pad_half_x [expr {$pad_width / 2}]
set pad_half_y [expr {$pad_height / 2}]

foreach column $tap_columns {
    set x [expr {$margin_x + $column * $site_width + $via_x}]
    set lowest_y  {}
    set highest_y {}
    foreach row $row_list {
        set row_y [expr {[lindex [$row getOrigin] 1] / double($units)}]
        if {[$row getOrient] eq "R0"} {
            set y [expr {$row_y + $track_centre}]
        } else {
            set y [expr {$row_y + $row_height - $track_centre}]
        }
        odb::dbSBox_create $wire $metal3 \
            [dbu [expr {$x - $pad_half_x}]] [dbu [expr {$y - $pad_half_y}]] \
            [dbu [expr {$x + $pad_half_x}]] [dbu [expr {$y + $pad_half_y}]] STRIPE
        odb::dbSBox_create $wire $via2 [dbu $x] [dbu $y] STRIPE
        odb::dbSBox_create $wire $via3 [dbu $x] [dbu $y] STRIPE
        if {$lowest_y eq ""} {
            set lowest_y $y
        }
        set highest_y $y
    }

    # The first column runs on to the die's top edge for the block pin.
    if {$column == [lindex $tap_columns 0]} {
        set highest_y $die_height
        set pin_x $x
    } else {
        set highest_y [expr {$highest_y + $pad_half_y}]
    }
    odb::dbSBox_create $wire $metal4 \
        [dbu [expr {$x - $strap_half}]] [dbu [expr {$lowest_y - $pad_half_y}]] \
        [dbu [expr {$x + $strap_half}]] [dbu $highest_y] STRIPE
}

# Signoff names a block's nets only from DEF pins, so VBN gets one.
set terminal [odb::dbBTerm_create $vbn VBN]
$terminal setIoType INOUT
$terminal setSigType GROUND
set pin [odb::dbBPin_create $terminal]
odb::dbBox_create $pin $metal4 \
    [dbu [expr {$pin_x - $strap_half}]] [dbu [expr {$die_height - $strap_width}]] \
    [dbu [expr {$pin_x + $strap_half}]] [dbu $die_height]
$pin setPlacementStatus FIRM

# ----------------------------------------------------------------------
# Pins and placement
# ----------------------------------------------------------------------

# Pins placed before the straps ended 0.08 um from a strap, which the
# router missed, so they come after them.
global_placement -skip_io -density 0.75
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.75
detailed_placement
check_placement -verbose
report_design_area

filler_placement $fill_master
global_connect
check_placement -verbose

# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------

set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc $out/route_drc.rpt -verbose 1

set violations [detailed_route_num_drvs]
puts "flow: router violations $violations"

write_def $out/$design.def
write_db  $out/$design.odb

puts [format "flow: run time %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
if {$violations != 0} {
    error "flow: $violations router violations (see $out/route_drc.rpt)"
}
