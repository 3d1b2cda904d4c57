# ============================================================================
# kerint_core.tcl  drawn OTA, switches and capacitors of the integrator
# ============================================================================
# make layout runs it from the project's root in Magic with the kit's
# magicrc and no display, as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/kerint_core.tcl
# It writes build/gds/kerint_core.gds. Coordinates are in um, the OTA's axis
# of symmetry is x = 0. The shared procedures are in layout/procs.tcl.
#
# Wiring scheme of the OTA. Each row of single-finger devices carries one
# horizontal Metal2 track per drain or source net across the fingers and a
# gate track at the height of the top or bottom gate contacts. Vertical
# Metal3 trunks at both sides of the OTA join the rows, the p side of the
# folded branch on the left and the n side on the right.

source [file join [file dirname [info script]] procs.tcl]

# ----------------------------------------------------------------------------
# OTA trunks
# ----------------------------------------------------------------------------

# Metal3 trunk of net at x joining the net's Metal2 tracks at the heights
# ys. Each track is drawn out to the trunk from the OTA's axis, along its
# own row.
proc trunk {net x ys} {
    metal3_trunk $x $ys
    foreach at $ys {
        hstrap metal2 0.0 [expr {$x + ($x > 0 ? 0.25 : -0.25)}] $at 0.30
        via via2 $x $at
    }
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
# The whole drawing is one procedure, run by draw_cell of procs.tcl.

proc draw_core {} {
    # ------------------------------------------------------------------------
    # NMOS sinks, interdigitated with dummies
    # ------------------------------------------------------------------------
    # common centroid along the row, dummy p n n p dummy
    set y_sink 10.0
    finger_row sg13_hv_nmos 9.5 6 -18.0 $y_sink 7.2 {
        {xsink_dummy_left  vss   vss vss}
        {xsinkp_1          foldp vss vbn}
        {xsinkn_1          foldn vss vbn}
        {xsinkn_2          foldn vss vbn}
        {xsinkp_2          foldp vss vbn}
        {xsink_dummy_right vss   vss vss}
    } {vss 7.0  foldp 10.0  foldn 13.0  vbn 14.97} 0.6

    # ------------------------------------------------------------------------
    # NMOS cascodes
    # ------------------------------------------------------------------------
    set y_casn 23.0
    finger_row sg13_hv_nmos 9 4 -13.0 $y_casn 5.2 {
        {xcasnp_1 mirror foldp vbnc}
        {xcasnp_2 mirror foldp vbnc}
        {xcasnp_3 mirror foldp vbnc}
        {xcasnn_1 out    foldn vbnc}
        {xcasnn_2 out    foldn vbnc}
        {xcasnn_3 out    foldn vbnc}
    } {mirror 20.0  foldp 22.0  foldn 24.0  out 26.0  vbnc 27.72} 0.5

    # ------------------------------------------------------------------------
    # Substrate ties
    # ------------------------------------------------------------------------
    # below, between and above the NMOS rows, so that every N+ area lies
    # within a few um of a tie (LU.b allows 20 um)
    tap_strip p -22.0 2.5 22.0 3.5
    tap_strip p -22.0 16.5 22.0 17.5
    tap_strip p -22.0 29.5 22.0 30.5
    foreach y {3.0 17.0 30.0} {
        hstrap metal1 -32.75 35.75 $y 1.0
    }
    # the lowest tie also carries vss out to the bottom plates of Cc
    hstrap metal1 35.0 48.9 3.0 1.0

    # ------------------------------------------------------------------------
    # Input pair, common centroid in two rows
    # ------------------------------------------------------------------------
    # 14 fingers of each device in two rows, a on inp and b on inn, crossed
    # between the rows (a b a b ... over b a b a ...), with a dummy at each row
    # end. The dummies sit on tail, as does the n-well.
    set y_pair_upper 52.5
    set y_pair_lower 38.5
    set upper [list {xpair_dummy_1 tail tail tail}]
    set lower [list {xpair_dummy_3 tail tail tail}]
    for {set finger 1} {$finger <= 7} {incr finger} {
        lappend upper [list xinp_[expr {2 * $finger - 1}] foldp tail inp]
        lappend upper [list xinn_[expr {2 * $finger - 1}] foldn tail inn]
        lappend lower [list xinn_[expr {2 * $finger}] foldn tail inn]
        lappend lower [list xinp_[expr {2 * $finger}] foldp tail inp]
    }
    lappend upper {xpair_dummy_2 tail tail tail}
    lappend lower {xpair_dummy_4 tail tail tail}
    finger_row sg13_hv_pmos 10 1.5 -20.25 $y_pair_upper 2.7 $upper \
        [list foldp 55.5 tail 52.5 foldn 49.5 inp 57.72 inn 47.28] 0.6
    finger_row sg13_hv_pmos 10 1.5 -20.25 $y_pair_lower 2.7 $lower \
        [list foldp 41.5 tail 38.5 foldn 35.5 inp 43.72 inn 33.28] 0.6

    # n-well on tail with a tap strip between the rows
    rect nwell -23.5 32.0 23.5 59.0
    tap_strip n -21.0 45.0 21.0 46.0
    for {set x -20.0} {$x <= 20.0} {set x [expr {$x + 2.0}]} {
        via via1 $x 45.5
    }
    hstrap metal2 -21.0 21.0 45.5 0.6

    # ------------------------------------------------------------------------
    # Tail source
    # ------------------------------------------------------------------------
    set y_tail 69.5
    finger_row sg13_hv_pmos 9.6 2 0.0 $y_tail 0 {
        {xtail tail vdd vbp}
    } {tail 67.5  vdd 71.5  vbp 74.52} 0.6

    # ------------------------------------------------------------------------
    # PMOS cascodes
    # ------------------------------------------------------------------------
    set y_casp 78.5
    finger_row sg13_hv_pmos 4 1 -1.1 $y_casp 2.2 {
        {xcaspp mirror topp vbpc}
        {xcaspn out    topn vbpc}
    } {topp 77.0  topn 78.0  mirror 79.0  out 80.0  vbpc 80.72} 0.3

    # ------------------------------------------------------------------------
    # PMOS mirror tops, interdigitated with dummies
    # ------------------------------------------------------------------------
    set y_top 84.0
    finger_row sg13_hv_pmos 3.2 4 -7.8 $y_top 5.2 {
        {xtop_dummy_left  vdd  vdd vdd}
        {xtopp            topp vdd mirror}
        {xtopn            topn vdd mirror}
        {xtop_dummy_right vdd  vdd vdd}
    } {vdd 83.0  topp 84.0  topn 85.0  mirror 85.82} 0.3

    # n-well on vdd with tap strips below the tail and above the tops
    rect nwell -13.0 62.0 13.0 89.0
    tap_strip n -12.0 62.6 12.0 63.6
    tap_strip n -12.0 87.3 12.0 88.3
    foreach y {63.1 87.8} {
        hstrap metal1 -17.25 17.25 $y 1.0
    }

    # ------------------------------------------------------------------------
    # OTA trunks
    # ------------------------------------------------------------------------
    # p side of the folded branch on the left, n side, inputs and output on
    # the right
    trunk foldp  -28.0 {10.0 22.0 41.5 55.5}
    trunk foldn   28.0 {13.0 24.0 35.5 49.5}
    trunk tail   -29.5 {38.5 45.5 52.5 67.5}
    trunk tail    29.5 {38.5 45.5 52.5 67.5}
    trunk inp     31.0 {43.72 57.72}
    trunk inn     32.5 {33.28 47.28}
    trunk mirror -31.0 {20.0 79.0 85.82}
    trunk out     34.0 {26.0 80.0}
    trunk topp   -14.5 {77.0 84.0}
    trunk topn    14.5 {78.0 85.0}
    trunk vdd    -17.0 {71.5 83.0}
    trunk vdd     17.0 {71.5 83.0}
    trunk vss    -32.5 {7.0}
    trunk vss     35.5 {7.0}
    # vss trunks reach the tie strips, vdd trunks the n-well taps
    foreach x {-32.5 35.5} {
        vstrap metal3 $x 2.7 30.3 0.5
        foreach y {3.0 17.0 30.0} {
            stack $x $y 1 3
        }
    }
    foreach x {-17.0 17.0} {
        vstrap metal3 $x 62.8 88.1 0.5
        foreach y {63.1 87.8} {
            stack $x $y 1 3
        }
    }

    # bias gate tracks out to the left edge
    hstrap metal2 -36.0 -18.0 14.97 0.3
    hstrap metal2 -36.0 -13.0 27.72 0.3
    hstrap metal2 -36.0 0.0 74.52 0.3
    hstrap metal2 -36.0 -1.1 80.72 0.3

    # ------------------------------------------------------------------------
    # T-switch, own n-well on mid
    # ------------------------------------------------------------------------
    # xs2 on the left, then xs1a and xs1b. sum leaves xs1a on a short track.
    set y_switch 45.5
    # No bottom gate contacts, whose Metal1 alone would be under M1.d's area.
    set switch_params {w 1 l 0.5 nf 1 viasrc 0 viadrn 0 viagate 0 botc 0}
    place xs2 [kit_cell sg13_hv_pmos $switch_params] 38.5 $y_switch
    finger_row sg13_hv_pmos 3 0.5 40.2 $y_switch 1.7 {
        {xs1a sum mid sw_b}
        {xs1b out mid sw_b}
    } [list sum 44.3 mid 45.5 out 46.7 sw_b 47.22] 0.3 {botc 0}
    # xs2 drain on ref, source on mid, gate up to sh_b
    via via1 38.06 $y_switch
    hstrap metal2 30.75 38.21 $y_switch 0.3
    via via2 31.0 $y_switch
    via via1 38.94 $y_switch
    hstrap metal2 38.79 43.7 $y_switch 0.3
    vstrap metal1 38.5 46.1 48.15 0.3
    via via1 38.5 48.0
    hstrap metal2 36.0 38.65 48.0 0.3
    # mid tap at the right end of the well
    rect nwell 36.8 43.0 45.0 48.0
    tap_strip n 43.2 44.0 44.2 47.0
    via via1 43.7 $y_switch
    # sum and out to the OTA trunks and on to Cf
    hstrap metal2 32.25 46.7 44.3 0.3
    via via2 32.5 44.3
    hstrap metal2 33.75 48.7 46.7 0.3
    via via2 34.0 46.7
    hstrap metal2 41.9 45.5 47.22 0.3

    # ------------------------------------------------------------------------
    # Range switch, own n-well on ref
    # ------------------------------------------------------------------------
    # Above the T-switch, xpark on the left and xrange on the right, with
    # their plate stripes facing each other and the sum stripe of xrange
    # straight above the Cf stack. The well is tied to ref and never to
    # plate, which the summing node reaches undriven in the 10 pF range.
    # Both channels start at y_floor, and every stripe leaves downwards,
    # away from the gate contacts, so that either width may change alone.
    set range_width 10
    set park_width  2
    set y_floor     51.0
    set x_sum       46.5
    set x_range     [expr {$x_sum - 0.44}]
    set x_park      [expr {$x_range - 1.7}]
    set x_plate     48.0
    set y_plate     [expr {$y_floor - 0.45}]
    set y_low       [expr {$y_floor - 1.1}]
    set y_range_b   [expr {$y_floor + $range_width + 0.22}]
    set y_park_b    [expr {$y_floor + $park_width + 0.22}]
    set range_params {l 0.5 nf 1 viasrc 0 viadrn 0 viagate 0 botc 0}
    place xrange [kit_cell sg13_hv_pmos [list w $range_width {*}$range_params]] \
        $x_range [expr {$y_floor + $range_width / 2.0}]
    place xpark [kit_cell sg13_hv_pmos [list w $park_width {*}$range_params]] \
        $x_park [expr {$y_floor + $park_width / 2.0}]
    # plate stripes joined below the channels, then up to TopMetal1 and Crange
    foreach x [list [expr {$x_park + 0.44}] [expr {$x_range - 0.44}]] {
        vstrap metal1 $x $y_plate [expr {$y_floor + 0.1}] 0.26
    }
    hstrap metal1 [expr {$x_park + 0.31}] [expr {$x_range - 0.31}] $y_plate 0.3
    set x_join [expr {($x_park + $x_range) / 2.0}]
    via via1 $x_join $y_plate
    hstrap metal2 $x_join [expr {$x_plate + 0.2}] $y_plate 0.3
    stack $x_plate $y_plate 2 6
    vstrap metal6 $x_plate [expr {$y_plate - 1.0}] 65.5 2.0
    hstrap metal6 [expr {$x_plate - 1.0}] 51.5 64.5 2.0
    # sum down to the Cf stack
    vstrap metal1 $x_sum [expr {$y_low - 0.15}] [expr {$y_floor + 0.1}] 0.26
    stack $x_sum $y_low 1 3
    vstrap metal3 $x_sum 44.3 $y_low 0.3
    # out from the out trunk
    set x_out [expr {$x_park - 0.44}]
    vstrap metal1 $x_out [expr {$y_low - 0.15}] [expr {$y_floor + 0.1}] 0.26
    via via1 $x_out $y_low
    hstrap metal2 33.75 $x_out $y_low 0.3
    via via2 34.0 $y_low
    # gates out to their labels
    via via1 $x_range $y_range_b
    hstrap metal2 [expr {$x_range - 0.15}] 47.8 $y_range_b 0.3
    via via1 $x_park $y_park_b
    hstrap metal2 42.8 [expr {$x_park + 0.15}] $y_park_b 0.3
    # ref tap at the left end of the well, as tall as the taller device up
    # to 12 um, beyond which its one row of contacts would break LU.d
    set height [expr {max($range_width, $park_width, 3.0)}]
    rect nwell 40.9 50.0 47.5 [expr {$y_floor + $height + 1.0}]
    tap_strip n 41.6 $y_floor 42.6 [expr {$y_floor + min($height, 12.0)}]
    via via1 42.1 [expr {$y_floor + 1.5}]
    hstrap metal2 30.75 42.25 [expr {$y_floor + 1.5}] 0.3
    via via2 31.0 [expr {$y_floor + 1.5}]

    # ------------------------------------------------------------------------
    # Cf, Cc and Crange, a 6 by 3 array of equal MIM units
    # ------------------------------------------------------------------------
    # Every unit is 25.7 um square. Cc takes the bottom row, next to vss, and
    # the right end of the rows above. Cf sits at the left end of the middle
    # row, next to the T-switch, and Crange fills the rest of the two upper
    # rows, nearest the range switch. groups lists the rows from the bottom.
    set unit [kit_cell cap_cmim {w 25.7 l 25.7}]
    set cap_x0    63.45
    set cap_y0    15.5
    set cap_pitch 30.0
    set groups {
        {cc cc cc cc cc cc}
        {cf cr cr cr cr cc}
        {cr cr cr cr cr cc}
    }
    # Neighbours of one group are joined plate to plate, bottom plates on
    # Metal5 and top plates on TopMetal1. Cf is joined to no other unit.
    array set count {cc 0 cr 0}
    for {set row 0} {$row < 3} {incr row} {
        for {set column 0} {$column < 6} {incr column} {
            set group [lindex $groups $row $column]
            set x [expr {$cap_x0 + $column * $cap_pitch}]
            set y [expr {$cap_y0 + $row * $cap_pitch}]
            if {$group eq "cf"} {
                place xcf $unit $x $y
                continue
            }
            place x$group[incr count($group)] $unit $x $y
            if {$column < 5 && [lindex $groups $row [expr {$column + 1}]] eq $group} {
                hstrap metal5 [expr {$x + 13.0}] [expr {$x + $cap_pitch - 13.0}] $y 2.0
                hstrap metal6 [expr {$x + 12.0}] [expr {$x + $cap_pitch - 12.0}] $y 2.0
            }
            if {$row < 2 && [lindex $groups [expr {$row + 1}] $column] eq $group} {
                vstrap metal5 $x [expr {$y + 13.0}] [expr {$y + $cap_pitch - 13.0}] 2.0
                vstrap metal6 $x [expr {$y + 12.0}] [expr {$y + $cap_pitch - 12.0}] 2.0
            }
        }
    }
    # Cf top plate on sum
    stack 46.5 44.3 2 6
    hstrap metal6 45.65 51.5 44.3 2.0
    # Cf bottom plate on out
    stack 48.5 46.7 2 5
    hstrap metal5 48.1 50.5 46.7 0.8
    # Crange bottom plates on out, from the out trunk on Metal4
    via via3 34.0 75.5
    hstrap metal4 33.8 48.7 75.5 0.4
    stack 48.5 75.5 4 5
    hstrap metal5 48.1 50.5 75.5 0.8
    # Cc top plates on out, from the out trunk on TopMetal1
    stack 34.0 27.0 3 6
    hstrap metal6 33.15 51.5 27.0 2.0
    # Cc bottom plates on vss, from the lowest tie strip
    stack 48.5 3.0 1 5
    hstrap metal5 48.1 50.5 3.0 0.8

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    pin_label vdd     metal3  17.0 75.0
    pin_label vss     metal3 -32.5 12.0
    pin_label sum     metal3  32.5 40.0
    pin_label ref     metal3  31.0 50.0
    pin_label out     metal3  34.0 60.0
    pin_label sw_b    metal2  45.3 47.22
    pin_label sh_b    metal2  36.2 48.0
    pin_label range_b metal2  47.6 $y_range_b
    pin_label park_b  metal2  43.0 $y_park_b
    pin_label foldp   metal3 -28.0 30.0
    pin_label foldn   metal3  28.0 30.0
    pin_label vbp     metal2 -35.8 74.52
    pin_label vbpc    metal2 -35.8 80.72
    pin_label vbn     metal2 -35.8 14.97
    pin_label vbnc    metal2 -35.8 27.72
}

draw_cell kerint_core draw_core
