# ----------------------------------------------------------------------
# DRXOR2_CK.tcl   Magic generator of the DRXOR2_CK layout
# ----------------------------------------------------------------------

source scripts/template.tcl

namespace eval template {
    variable sites         16

    # device widths
    variable wide          1.18
    variable b_width       1.0
    variable output_p      1.25
    variable precharge     0.5
    variable keeper        0.3

    # strip origins
    variable n_left        0.60
    variable n_bottom      0.72
    variable p_left        0.11
    variable p_half_end    2.46
    variable p_bottom      2.71

    # gate ends in the channel
    variable n_poly_top    2.08
    variable p_poly_bottom 2.53

    # Metal1 levels
    variable bottom_track  {0.44 0.60}
    variable t_track       {1.52 1.68}
    variable lower         {2.04 2.20}
    variable upper         {2.39 2.55}
    variable b_contact     1.86
    variable gap_contact   2.78
    variable pin_top       3.95

    # Metal2 levels
    variable nh_strap      {0.99 1.19}
    variable bh_strap      {1.865 2.065}
    variable riser_via     1.655
    variable landing_via   2.79

    # CK poly bar
    variable ck_bar        {4.30 4.50}
}

# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

namespace eval template {
    frame DRXOR2_CK $sites CORE 8
    row_wells
    nwell_port 8

    # NMOS strip
    strip n $n_left $n_bottom [list \
        {Y_H 0 0.36} [list DH $wide] {VSS 2} [list CK $wide] {FT 2 0.39} \
        [list B_H $b_width] {NH 2} [list A_L $wide] {DH} [list A_H $wide] {NL} \
        [list B_L $b_width] {FT 2} [list B_L $b_width] {NL} [list A_L $wide] \
        {DL} [list A_H $wide] {NH 2} [list B_H $b_width] {FT 2 0.39} \
        [list CK $wide] {VSS 2} [list DL $wide] {Y_L 0 0.36}]

    # PMOS halves
    strip p $p_left $p_bottom [list \
        {VDD} [list DH $output_p] {Y_H} [list DH $output_p] {VDD} \
        [list CK $precharge] {DH 1 0.39} [list Y_H $keeper] {VDD}]
    strip p [mirror $p_half_end] $p_bottom [list \
        {VDD} [list Y_L $keeper] {DL 1 0.39} [list CK $precharge] {VDD} \
        [list DL $output_p] {Y_L} [list DL $output_p] {VDD}]

    # ------------------------------------------------------------------
    # Device details
    # ------------------------------------------------------------------

    # The diffusion beside each B_H gate steps up 0.16 from the gate,
    # not 0.07, so that the B_H poly contact fits below the keeper's.
    foreach {x1 x2} {1.83 1.92 2.19 2.27} {
        both_erase ndiff $x1 1.72 $x2 1.90
    }

    # The output contacts sit 0.13 from the inverter gate, so that the
    # output column clears the DH and DL gate contacts.
    foreach y {0.79 1.13 1.47} {
        both ndc 0.67 $y 0.83 [expr {$y + 0.16}]
    }
    both metal1 0.67 0.74 0.83 1.68

    # inverter and precharge gates
    both poly 0.96 $n_poly_top 1.09 $p_poly_bottom
    both poly 1.47 $n_poly_top 1.60 $p_poly_bottom

    # output fingers joined
    both poly 0.45 4.03 1.09 4.16

    # ------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------

    # supply stubs
    both metal1 1.20 0.00 1.36 0.74
    both metal1 0.18 3.67 0.34 4.82
    both metal1 1.20 2.99 1.36 4.82
    both metal1 2.23 2.99 2.39 4.82

    # ------------------------------------------------------------------
    # Dynamic nodes
    # ------------------------------------------------------------------

    # T track to the inverter gate
    both metal1 1.06 [lindex $t_track 0] 2.90 [lindex $t_track 1]
    both poly   0.99 1.97 1.29 2.27
    both pc     1.06 2.04 1.22 2.20
    both metal1 1.01 2.04 1.27 2.20
    both metal1 1.06 [lindex $t_track 0] 1.22 2.04

    # riser to the PMOS drains
    both_via 1.53 $riser_via y y
    both metal2 1.525 1.61 1.735 2.80
    both metal2 1.525 2.60 1.90 3.035
    both_via 1.695 $landing_via y y
    both metal1 1.69 2.73 1.90 3.20

    # NL hop over FT
    rect metal1 3.25 [lindex $t_track 0] 4.43 [lindex $t_track 1]

    # ------------------------------------------------------------------
    # Outputs and keepers
    # ------------------------------------------------------------------

    # output column
    both metal1 0.67 1.68 0.83 2.55
    both metal1 0.67 2.39 0.85 2.80

    # keeper gate contact
    both poly   1.99 2.32 2.12 $p_poly_bottom
    both poly   1.905 2.32 2.205 2.62
    both pc     1.975 [lindex $upper 0] 2.135 [lindex $upper 1]
    both metal1 0.67 [lindex $upper 0] 2.185 [lindex $upper 1]

    # pins
    both metal1 0.37 1.10 0.83 2.25
    pin Y_H 6 signal output metal1 0.37 1.10 0.59 2.25
    pin Y_L 7 signal output metal1 [mirror 0.59] 1.10 [mirror 0.37] 2.25

    # ------------------------------------------------------------------
    # Inner nodes
    # ------------------------------------------------------------------

    # FT on the bottom track
    rect metal1 1.715 [lindex $bottom_track 0] [mirror 1.715] [lindex $bottom_track 1]
    both metal1 1.715 [lindex $bottom_track 0] 1.875 0.74
    rect metal1 3.76 [lindex $bottom_track 0] 3.92 0.74

    # The track runs over 1 um beside the VSS rail, so it keeps 0.22
    # from it (M1.e); the stubs above it end flush with their lowest
    # contact and take the end-of-line enclosure sideways instead.
    foreach x {2.31 2.82 3.33} {
        foreach centre [list $x [mirror $x]] {
            box [um [expr {$centre - 0.08}]] [um 0.74] [um [expr {$centre + 0.08}]] [um 0.79]
            erase metal1
            rect metal1 [expr {$centre - 0.13}] 0.79 [expr {$centre + 0.13}] 0.95
        }
    }

    # NH strap
    both_via 2.21 [lindex $nh_strap 0] y x
    rect metal2 2.21 [lindex $nh_strap 0] [mirror 2.21] [lindex $nh_strap 1]

    # ------------------------------------------------------------------
    # Inputs
    # ------------------------------------------------------------------

    # Magic's LEF view covers all inner Metal2 with one obstruction up
    # to y 3.035, so the input pins take their vias on the track at 3.78
    # above it.

    # B_H strap
    both poly   1.90 1.79 2.20 2.09
    both pc     1.97 $b_contact 2.13 [expr {$b_contact + 0.16}]
    both metal1 1.92 $b_contact 2.28 2.14
    both_via 2.03 [lindex $bh_strap 0] x y
    rect metal2 2.03 [lindex $bh_strap 0] [mirror 2.03] [lindex $bh_strap 1]

    # B_H pin riser
    rect metal2 3.255 [lindex $bh_strap 0] 3.465 3.035
    via 3.26 $landing_via y y
    pin B_H 4 signal input metal1 3.25 2.745 3.47 $pin_top

    # A_L lower track and pin
    rect poly   2.45 1.97 2.75 2.27
    rect pc     2.52 [lindex $lower 0] 2.68 [lindex $lower 1]
    rect poly   4.455 1.97 4.755 2.27
    rect pc     4.525 [lindex $lower 0] 4.685 [lindex $lower 1]
    rect metal1 2.47 [lindex $lower 0] 4.735 [lindex $lower 1]
    rect poly   4.54 2.27 4.67 2.80
    rect poly   4.54 2.80 4.85 3.10
    rect pc     4.62 2.87 4.78 3.03
    rect metal1 4.62 2.82 4.78 3.08
    pin A_L 3 signal input metal1 4.69 2.73 4.91 $pin_top

    # A_H upper track and pin
    rect poly   3.01 $n_poly_top 3.14 2.32
    rect poly   2.94 2.32 3.24 2.62
    rect pc     3.01 [lindex $upper 0] 3.17 [lindex $upper 1]
    rect poly   5.05 $n_poly_top 5.18 2.32
    rect poly   4.965 2.32 5.265 2.62
    rect pc     5.035 [lindex $upper 0] 5.195 [lindex $upper 1]
    rect metal1 2.77 [lindex $upper 0] 5.245 [lindex $upper 1]
    pin A_H 2 signal input metal1 2.77 [lindex $upper 0] 2.99 $pin_top

    # B_L pair and pin
    rect poly   3.52 1.90 3.65 3.01
    rect poly   4.03 1.90 4.16 3.01
    rect poly   3.52 2.71 4.16 3.01
    rect pc     3.76 $gap_contact 3.92 [expr {$gap_contact + 0.16}]
    pin B_L 5 signal input metal1 3.73 2.73 3.95 $pin_top

    # The precharge gates carry CK up to a poly bar over the PMOS band,
    # as no Metal1 track crosses the cell between the VDD stubs.
    both poly 1.47 3.39 1.60 [lindex $ck_bar 1]
    rect poly 1.47 [lindex $ck_bar 0] [mirror 1.47] [lindex $ck_bar 1]
    rect poly 4.17 4.25 4.47 4.55
    rect pc   4.24 4.32 4.40 4.48
    pin CK 1 signal input metal1 4.21 4.05 4.43 4.53

    save cells/DRXOR2_CK/DRXOR2_CK.tcl
}
