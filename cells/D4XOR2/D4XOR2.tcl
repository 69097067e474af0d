# ----------------------------------------------------------------------
# D4XOR2.tcl   Magic generator of the D4XOR2 layout
# ----------------------------------------------------------------------

source scripts/template.tcl

namespace eval template {
    variable sites         14

    # device widths
    variable wide          1.18
    variable b_width       1.0
    variable output_p      1.25
    variable stack         1.0
    variable keeper        0.3

    # strip origins
    variable n_left        0.545
    variable n_bottom      0.72
    variable p_left        0.14
    variable p_bottom      2.71

    # gate ends in the channel
    variable n_poly_top    2.08
    variable b_poly_top    1.90
    variable p_poly_bottom 2.53

    # Metal1 levels
    variable t_track       {1.52 1.68}
    variable lower         {2.04 2.20}
    variable upper         {2.38 2.54}
    variable b_contact     1.86
    variable pin_top       3.55

    # Metal2 levels
    variable nh_strap      {0.99 1.19}
    variable bh_strap      {1.40 1.60}
    variable strap_via     1.865
    variable riser_via     1.60
    variable landing_via   2.79

    # poly over the PMOS band
    variable bridge        {3.78 3.91}
    variable bar           {4.26 4.39}
}

# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

namespace eval template {
    frame D4XOR2 $sites CORE 7
    row_wells
    nwell_port 7

    # NMOS strip
    strip n $n_left $n_bottom [list \
        {Y_H 0 0.445} [list DH $wide] {VSS 2 0.39} [list B_H $b_width] {NH 2} \
        [list A_L $wide] {DH} [list A_H $wide] {NL} [list B_L $b_width] {VSS 2} \
        [list B_L $b_width] {NL} [list A_L $wide] {DL} [list A_H $wide] {NH 2} \
        [list B_H $b_width] {VSS 2 0.39} [list DL $wide] {Y_L 0 0.445}]

    # PMOS strip
    strip p $p_left $p_bottom [list \
        {VDD} [list DH $output_p] {Y_H} [list DH $output_p] {VDD} \
        [list Y_H $keeper] {DH 0 1.10} [list B_H $stack] {SH 0} [list B_L $stack] \
        {VDD 2} [list B_L $stack] {SL 0} [list B_H $stack] {DL 0 1.10} \
        [list Y_L $keeper] {VDD} [list DL $output_p] {Y_L} [list DL $output_p] {VDD}]

    # ------------------------------------------------------------------
    # Device details
    # ------------------------------------------------------------------

    # The diffusion beside each B_H gate steps up 0.16 from the gate,
    # not 0.07, so that the B_H poly contact fits below the keeper's.
    foreach {x1 x2} {1.35 1.44 1.71 1.79} {
        both_erase ndiff $x1 1.72 $x2 1.90
    }

    # The output contacts sit 0.215 from the inverter gate, so that the
    # output column clears the inverter's gate contact.
    foreach y {0.79 1.13 1.47} {
        both ndc 0.615 $y 0.775 [expr {$y + 0.16}]
    }
    both metal1 0.615 0.74 0.775 1.68

    # stack drain contacts
    both pdc    1.74 2.78 1.90 2.94
    both metal1 1.74 2.73 1.90 2.99

    # inverter gates
    both poly 0.99 $n_poly_top 1.12 $p_poly_bottom

    # output fingers joined
    both poly 0.48 4.03 1.12 4.16

    # ------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------

    # supply stubs
    both metal1 1.235 0.00 1.395 0.74
    rect metal1 3.28  0.00 3.44  0.74
    both metal1 0.21  3.67 0.37  4.82
    both metal1 1.23  2.99 1.39  4.82

    # The middle VDD node's stub steps right around the B_L contact.
    rect metal1 3.28 3.17 3.81 3.33
    rect metal1 3.65 3.17 3.81 4.82

    # ------------------------------------------------------------------
    # Dynamic nodes
    # ------------------------------------------------------------------

    # T track to inverter gate
    both metal1 0.955 [lindex $t_track 0] 2.42 [lindex $t_track 1]
    both_pad    0.935 1.97
    both metal1 0.955 [lindex $t_track 0] 1.215 [lindex $lower 1]

    # The riser to the stack drains climbs left of the B_H contact and
    # turns right above the B_H strap.
    both_via 1.005 $riser_via y y
    both metal2 1.005 $riser_via 1.205 [expr {$landing_via + 0.20}]
    both metal2 1.005 $landing_via 1.92 [expr {$landing_via + 0.20}]
    both_via 1.72 $landing_via y x
    both metal1 1.715 2.73 1.925 3.18

    # NL hop over VSS
    rect metal1 2.77 [lindex $t_track 0] 3.95 [lindex $t_track 1]

    # ------------------------------------------------------------------
    # Outputs and keepers
    # ------------------------------------------------------------------

    # output column
    both metal1 0.615 1.68 0.775 [lindex $upper 1]
    both metal1 0.615 [lindex $upper 0] 0.88 2.78

    # Each keeper shares the VDD node of its output PMOS, so that its
    # gate contact sits above the B_H contact.
    both poly   1.50 2.31 1.63 $p_poly_bottom
    both_pad    1.415 2.31
    both metal1 0.615 [lindex $upper 0] 1.695 [lindex $upper 1]

    # pins
    both metal1 0.37 1.10 0.775 2.25
    pin Y_H 5 signal output metal1 0.37 1.10 0.59 2.25
    pin Y_L 6 signal output metal1 [mirror 0.59] 1.10 [mirror 0.37] 2.25

    # ------------------------------------------------------------------
    # Inner nodes
    # ------------------------------------------------------------------

    # NH strap
    both_via 1.73 [lindex $nh_strap 0] y x
    rect metal2 1.73 [lindex $nh_strap 0] [mirror 1.73] [lindex $nh_strap 1]

    # ------------------------------------------------------------------
    # Inputs
    # ------------------------------------------------------------------

    # Magic's LEF view covers all inner Metal2 with one obstruction up
    # to y 2.99, so the input pins take their vias on the track at 3.36
    # above it, and B_L, whose pin lies over the PMOS band, at 4.20.

    # B_H contacts and strap
    both_pad    1.42 1.79
    both metal1 1.42 $b_contact 1.72 [lindex $lower 1]
    both_via 1.47 $strap_via x y
    both metal2 1.47 [lindex $bh_strap 0] 1.67 $strap_via
    rect metal2 1.47 [lindex $bh_strap 0] [mirror 1.47] [lindex $bh_strap 1]

    # B_H riser and pin
    rect metal2 2.30 [lindex $bh_strap 0] 2.50 $landing_via
    via 2.30 $landing_via y x
    pin B_H 3 signal input metal1 2.29 2.74 2.51 $pin_top

    # A_L upper track and pin
    pad 1.935 1.97
    rect metal1 2.005 1.99 2.165 [lindex $upper 1]
    pad 3.975 1.97
    rect metal1 4.045 1.99 4.205 [lindex $upper 1]
    rect metal1 2.005 [lindex $upper 0] 4.205 [lindex $upper 1]
    pin A_L 2 signal input metal1 2.77 [lindex $upper 0] 2.99 $pin_top

    # A_H lower track
    pad 2.445 1.97
    rect metal1 2.465 [lindex $lower 0] 3.05 [lindex $lower 1]

    # A_H crossing on Metal2
    via 2.80 $strap_via x x
    pad 4.485 1.97
    rect metal1 4.485 $b_contact 4.785 [lindex $lower 1]
    via 4.535 $strap_via x x
    rect metal2 2.80 $strap_via 4.735 [expr {$strap_via + 0.20}]

    # A_H riser and pin
    rect metal2 4.22 $strap_via 4.42 $landing_via
    via 4.22 $landing_via y x
    pin A_H 1 signal input metal1 4.21 2.74 4.43 $pin_top

    # ------------------------------------------------------------------
    # Precharge stack gates
    # ------------------------------------------------------------------

    # The B_L pair continues straight from the NMOS pair below, and a
    # bridge above the band holds the B_L contact and pin.
    both poly 3.04 $b_poly_top 3.17 $p_poly_bottom
    rect poly 3.04 [lindex $bridge 0] 3.68 [lindex $bridge 1]
    pad 3.21 [lindex $bridge 0]
    pin B_L 4 signal input metal1 3.25 3.80 3.47 4.40

    # The B_H gates rise to a bar above the bridge, which reaches left
    # to the B_H pin.
    both poly 2.73 3.89 2.86 [lindex $bar 1]
    rect poly 2.25 [lindex $bar 0] [mirror 2.73] [lindex $bar 1]
    pad 2.25 4.17
    rect metal1 2.29 $pin_top 2.51 4.45

    save cells/D4XOR2/D4XOR2.tcl
}
