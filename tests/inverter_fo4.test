# ----------------------------------------------------------------------
# inverter_fo4.test   The Makefile's inverter-fo4 recipe and its deck
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set out build/tests/inverter_fo4

# The figure NAME of the lines 'NAME = VALUE' in a command's output.
proc figure {output name} {
    foreach line [helpers::lines $output "$name = "] {
        if {[regexp {= +(\S+)$} $line -> value] && [string is double -strict $value]} {
            return $value
        }
    }
    return ""
}

# ngspice on a deck, in a folder of the recipe's files.
proc spice {folder deck} {
    return [helpers::run sh -c "cd $folder && ngspice -b [file join $helpers::root $deck]"]
}

# The deck's fall delay of INVBB_1 against a five-stage ring of the same
# stages, where the edge and the slew come from the ring itself. The point
# is the kit's mos_sf corner (slow NMOS, fast PMOS) at 1.20 V, 25 C, where
# INVBB_1 falls about 14 % slower than it rises; at tt the two edges are
# within 4 % of each other, so only a skewed point tells them apart. A
# swapped edge misses by about 13 % and a factor of 2 by 50 %; the two
# simulations agree within 1 %.
test inverter-fo4-fall {the deck's INVBB_1 fall delay matches a ring at the mos_sf point} -body {
    set folder $out/sf
    lassign [helpers::run make inverter-fo4 FO4=$folder FO4_CORNER=mos_sf] code output
    if {$code} {
        return "recipe failed: $output"
    }
    set deck [figure $output invbb_1_fall_ps]

    lassign [spice $folder tests/cases/inverter_fo4/ring_fo4.sp] code output
    set fall [figure $output ring_fall_ps]
    set rise [figure $output ring_rise_ps]
    if {$code || $deck eq "" || $fall eq "" || $rise eq ""} {
        return "missing figure: deck fall '$deck', ring fall '$fall', ring rise '$rise'"
    }

    # The point must hold the edges apart by twice the tolerance.
    set apart [expr {abs($fall - $rise) / $fall}]
    set error [expr {abs($deck - $fall) / $fall}]
    if {$apart < 0.06 || $error > 0.03} {
        return [format "deck fall %.2f ps, ring fall %.2f ps, ring rise %.2f ps" \
            $deck $fall $rise]
    }
    return ok
} -result ok

# The recipe extracts only the cells of FO4_CELLS, so leaving INVBB_4 out
# leaves the deck without its netlist: the recipe must fail and print no
# figure.
test inverter-fo4-missing {a missing netlist makes the recipe fail} -body {
    lassign [helpers::run make inverter-fo4 FO4=$out/missing \
        {FO4_CELLS=INVBB_1 sg13g2_inv_1}] code output
    list [expr {$code != 0}] \
        [regexp {Could not find include file INVBB_4\.spice} $output] \
        [llength [helpers::lines $output "invbb_1_fall_ps = "]]
} -result {1 1 0}

cleanupTests
