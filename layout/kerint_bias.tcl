# ============================================================================
# kerint_bias.tcl  drawn bias mirrors of the channel
# ============================================================================
# make layout runs it from the project's root in Magic with the kit's
# magicrc and no display, and it writes build/gds/kerint_bias.gds.
# Coordinates are in um. The shared procedures are in layout/procs.tcl.
#
# Wiring scheme. Four NMOS rows sit between substrate tie strips, and two
# PMOS rows share one n-well on vdd above them. Each row carries one
# horizontal Metal2 track per net, and vertical Metal3 trunks join the rows,
# most of them left of the rows, where the bias lines leave the block. ne,
# vbpc and vdd have their trunks on the right. Metal2 runs only across and
# Metal3 only up, so a track reaches its trunk over every other trunk.

source [file join [file dirname [info script]] procs.tcl]

# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------

# Metal3 trunk at x joining Metal2 tracks at the heights ys, each drawn out
# to the trunk from the row end at x_end
proc trunk {x tracks} {
    set ys {}
    foreach {x_end y} $tracks {
        lappend ys $y
        set reach [expr {$x < $x_end ? $x - 0.25 : $x + 0.25}]
        hstrap metal2 $x_end $reach $y 0.30
        via via2 $x $y
    }
    metal3_trunk $x $ys
}

# tie or tap strip with its Metal1 drawn out to a trunk at x and stacked up
# to Metal3 there
proc strip_to_trunk {kind x1 y1 x2 y2 x} {
    tap_strip $kind $x1 $y1 $x2 $y2
    set middle [expr {($y1 + $y2) / 2.0}]
    set from [expr {$x < $x1 ? $x - 0.25 : $x2}]
    set to [expr {$x < $x1 ? $x1 : $x + 0.25}]
    hstrap metal1 $from $to $middle 1.0
    stack $x $middle 1 3
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

proc draw_bias {} {
    # trunk positions, left of the rows from x = 0.6 and right of them
    # from x = 37; trunks whose spans do not overlap share an x
    array set left {nref -1.5 nb -2.5 nd -3.5 ibias -4.5 vbp -5.5 vbnc -6.5 vbn -7.5 vss -8.5
                    pc -1.5 pb -2.5 pe -3.5}
    array set right {ne 38.0 vbpc 39.0 vdd 40.0}

    # ------------------------------------------------------------------------
    # Reference diode and mirror units, interdigitated with dummies
    # ------------------------------------------------------------------------
    # dummy b a d dummy, the reference diode in the middle. A gate via sits
    # on the contact at the side of its net's first track, so nref_gate here
    # and ibias_gate below are above their rows.
    set y 4.5
    finger_row sg13_hv_nmos 4 4 3.0 $y 5.2 {
        {xunit_dummy_left  vss  vss vss}
        {xnb1              nb   vss nref}
        {xna1              nref vss nref}
        {xnd1              nd   vss nref}
        {xunit_dummy_right vss  vss vss}
    } {vss 3.0  nb 4.0  nref 5.0  nd 6.0  nref_gate 6.72} 0.4

    # ------------------------------------------------------------------------
    # NMOS cascodes, side by side
    # ------------------------------------------------------------------------
    set y 15.5
    finger_row sg13_hv_nmos 10 1 1.5 $y 2.2 {
        {xnb2_1 vbp   nb   ibias}
        {xnb2_2 vbp   nb   ibias}
        {xna2_1 ibias nref ibias}
        {xna2_2 ibias nref ibias}
        {xnd2_1 vbpc  nd   ibias}
        {xnd2_2 vbpc  nd   ibias}
    } {nb 11.75  nref 13.25  nd 14.75  vbp 16.25  ibias 17.75  vbpc 19.25  ibias_gate 20.72} 0.6

    # ------------------------------------------------------------------------
    # vbn cascode diode
    # ------------------------------------------------------------------------
    set y 29.0
    finger_row sg13_hv_nmos 9 4 3.0 $y 5.2 {
        {xnec_1 vbn ne vbnc}
        {xnec_2 vbn ne vbnc}
        {xnec_3 vbn ne vbnc}
        {xnec_4 vbn ne vbnc}
        {xnec_5 vbn ne vbnc}
        {xnec_6 vbn ne vbnc}
        {xnec_7 vbn ne vbnc}
    } {vbn 27.0  ne 31.0  vbnc 33.72} 0.6

    # ------------------------------------------------------------------------
    # vbnc diode and vbn sink
    # ------------------------------------------------------------------------
    # The sink's gate track runs left over the diode, and both devices share
    # the vss height.
    set y 40.5
    finger_row sg13_hv_nmos 3 4 3.0 $y 5.2 {
        {xnc vbnc vss vbnc}
    } {vss 39.6  vbnc 40.8} 0.4
    finger_row sg13_hv_nmos 5.7 6 9.6 $y 7.2 {
        {xne_1 ne vss vbn}
        {xne_2 ne vss vbn}
    } {vss 39.6  ne 41.9  vbn 43.57} 0.4
    hstrap metal2 5.3 6.3 39.6 0.4

    # ------------------------------------------------------------------------
    # Substrate ties
    # ------------------------------------------------------------------------
    # below, between and above the NMOS rows, on the vss trunk
    foreach {y1 y2} {0.0 1.0  8.0 9.0  22.0 23.0  35.0 36.0  44.8 45.8} {
        strip_to_trunk p 0.6 $y1 37.0 $y2 $left(vss)
    }

    # ------------------------------------------------------------------------
    # PMOS units on vbp, interdigitated with dummies, and the vbpc diode
    # ------------------------------------------------------------------------
    # dummy c b e dummy, the vbp diode's unit in the middle. vdd leaves to
    # the right through the vbpc diode on one shared track.
    set y 52.8
    finger_row sg13_hv_pmos 4 2 2.0 $y 3.2 {
        {xpunit_dummy_left  vdd vdd vdd}
        {xpc                pc  vdd vbp}
        {xpb                pb  vdd vbp}
        {xpe                pe  vdd vbp}
        {xpunit_dummy_right vdd vdd vdd}
    } {vbp 50.58  pc 51.2  pb 52.0  pe 52.8  vdd 53.6} 0.4
    finger_row sg13_hv_pmos 2.5 4 19.2 $y 5.2 {
        {xpd vbpc vdd vbpc}
    } {vbpc 52.2  vdd 53.6} 0.4
    hstrap metal2 16.0 17.0 53.6 0.4

    # ------------------------------------------------------------------------
    # PMOS cascodes, side by side
    # ------------------------------------------------------------------------
    set y 61.3
    finger_row sg13_hv_pmos 10 1 1.5 $y 2.2 {
        {xpcc vbnc pc vbpc}
        {xpbc vbp  pb vbpc}
        {xpec vbn  pe vbpc}
    } {pc 57.3  pb 58.8  pe 60.3  vbnc 61.8  vbp 63.3  vbn 64.8  vbpc 66.52} 0.6

    # n-well on vdd with tap strips below and above the rows
    rect nwell -0.4 47.3 23.0 70.0
    foreach {y1 y2} {48.3 49.3  67.9 68.9} {
        strip_to_trunk n 0.6 $y1 22.0 $y2 $right(vdd)
    }

    # ------------------------------------------------------------------------
    # Trunks
    # ------------------------------------------------------------------------
    trunk $left(nref)  {0.61 5.0  0.61 6.72  0.61 13.25}
    trunk $left(nb)    {0.61 4.0  0.61 11.75}
    trunk $left(nd)    {0.61 6.0  0.61 14.75}
    trunk $left(ibias) {0.61 17.75  0.61 20.72}
    trunk $left(vbp)   {0.61 16.25  0.61 50.58  0.61 63.3}
    trunk $left(vbnc)  {0.61 33.72  0.61 40.8  0.61 61.8}
    trunk $left(vbn)   {0.61 27.0  6.21 43.57  0.61 64.8}
    trunk $left(vss)   {0.61 3.0  0.61 39.6}
    trunk $left(pc)    {0.61 51.2  0.61 57.3}
    trunk $left(pb)    {0.61 52.0  0.61 58.8}
    trunk $left(pe)    {0.61 52.8  0.61 60.3}
    trunk $right(ne)   {36.59 31.0  20.19 41.9}
    trunk $right(vbpc) {13.39 19.25  21.59 52.2  6.79 66.52}
    trunk $right(vdd)  {21.59 53.6}
    vstrap metal3 $right(vdd) 48.5 68.7 0.5
    vstrap metal3 $left(vss) 0.2 45.6 0.5

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    pin_label vss   metal3 $left(vss)    2.0
    pin_label ibias metal3 $left(ibias) 19.0
    pin_label vbp   metal3 $left(vbp)   30.0
    pin_label vbnc  metal3 $left(vbnc)  50.0
    pin_label vbn   metal3 $left(vbn)   55.0
    pin_label vbpc  metal3 $right(vbpc) 40.0
    pin_label vdd   metal3 $right(vdd)  60.0
}

draw_cell kerint_bias draw_bias
