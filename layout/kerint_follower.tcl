# ============================================================================
# kerint_follower.tcl  drawn PMOS source follower and its current source
# ============================================================================
# make layout runs it from the project's root in Magic with the kit's
# magicrc and no display, and it writes build/gds/kerint_follower.gds.
# Coordinates are in um. The shared procedures are in layout/procs.tcl.
#
# One row: the current source on the left in an n-well on vdd, the follower
# on the right in its own n-well on out, so that it has no body effect. out
# runs on one Metal2 track through both halves of the row.

source [file join [file dirname [info script]] procs.tcl]

proc draw_follower {} {
    set y_row 0.0

    # ------------------------------------------------------------------------
    # Current source, four fingers of 4u/2u
    # ------------------------------------------------------------------------
    set x_source 0.0
    finger_row sg13_hv_pmos 4 2 $x_source $y_row 3.2 {
        {xsrc_1 out vdd vbp}
        {xsrc_2 out vdd vbp}
        {xsrc_3 out vdd vbp}
        {xsrc_4 out vdd vbp}
    } {out -1.0  vdd 1.0  vbp -2.22} 0.6

    # ------------------------------------------------------------------------
    # Follower, four fingers of 5u/0.5u
    # ------------------------------------------------------------------------
    # No bottom gate contacts, whose Metal1 alone would be under M1.d's area.
    set x_follower 18.0
    finger_row sg13_hv_pmos 5 0.5 $x_follower $y_row 1.7 {
        {xfol_1 vss out in}
        {xfol_2 vss out in}
        {xfol_3 vss out in}
        {xfol_4 vss out in}
    } {out -1.0  vss 1.0  in 2.72} 0.6 {botc 0}

    # out joins the two halves of the row
    hstrap metal2 10.9 17.5 -1.0 0.6

    # ------------------------------------------------------------------------
    # Wells and taps
    # ------------------------------------------------------------------------
    # source well on vdd, tap above the row
    rect nwell -3.5 -4.0 12.5 5.2
    tap_strip n -2.5 3.3 10.8 4.3
    hstrap metal2 -2.15 -1.2 1.0 0.6
    vstrap metal2 -2.0 0.7 3.8 0.3
    via via1 -2.0 3.8

    # follower well on out, tap below the row
    rect nwell 15.5 -5.4 26.0 4.2
    tap_strip n 16.8 -4.5 25.3 -3.5
    hstrap metal2 23.6 25.15 -1.0 0.6
    vstrap metal2 25.0 -4.0 -0.7 0.3
    via via1 25.0 -4.0

    # substrate tie on vss above the follower well
    tap_strip p 15.5 6.5 28.0 7.5
    hstrap metal2 23.6 27.65 1.0 0.6
    vstrap metal2 27.5 0.7 7.0 0.3
    via via1 27.5 7.0

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    pin_label vdd metal2  0.0  1.0
    pin_label out metal2 14.0 -1.0
    pin_label vbp metal2  1.6 -2.22
    pin_label in  metal2 18.85  2.72
    pin_label vss metal2 22.0  1.0
}

draw_cell kerint_follower draw_follower
