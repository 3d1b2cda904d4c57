# ============================================================================
# lvlshift.tcl  drawing shared by both level-shifter cells
# ============================================================================
# layout/kerint_lvlshift_rest_high.tcl and kerint_lvlshift_rest_low.tcl
# source layout/procs.tcl and this file, and call draw_shifter with the
# sizes of their latch devices; everything else is the same. Coordinates are
# in um, and the latch and the input pair are mirrored about x = 0: the q
# side on the left, the q_b side on the right.
#
# Wiring scheme. Every device has its gate contact on one side only. In the
# NMOS row the gates face down and the stripes run up as Metal1 stubs to the
# Metal2 tracks of the middle channel; in the PMOS row above, the gates face
# up and the stripes run down to the same channel, so that a drain shared by
# an NMOS and a PMOS meets on one track. Gate stubs run down (NMOS) or up
# (PMOS) to Metal2 tracks of their own channels, and vertical Metal3 trunks
# join a net's tracks across the channels.
#
#   y 11.0 .. 10.4   PMOS gate tracks: q_b, q (in at the left end)
#   y  9.5           top edge of the PMOS row, n-well on rail
#   y  7.4 .. 5.6    middle tracks: rail, out and out_b, q and q_b, vss
#   y  3.0           bottom edge of the NMOS row
#   y  2.1 .. 0.3    NMOS gate tracks: q, q_b, in_b, in
#   y -1.0           substrate tie, then the bleed stack below it
#
# The input inverter stands at the far left, the decoupling capacitor at the
# right, the rail diode above it and the latch-node capacitors above the
# latch.

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Thick-oxide regions closer than 0.86 um break TGO.e, so the columns keep
# that space between neighbours at the longest latch device (2 um).
set x_pair          1.6
set x_latch         5.3
set x_out_nmos      8.7
set x_out_pmos      8.65    ;# drain stripe above the NMOS drain stripe
set x_inverter     -13.2
set x_inverter_p   -13.15   ;# the same
set y_nmos_edge     3.0
set y_pmos_edge     9.5

array set track_bottom {q 2.1  q_b 1.5  in_b 0.9  in 0.3}
array set track_middle {vss 5.6  q 6.2  q_b 6.2  in_b 6.2  out 6.8  out_b 6.8  vddd 6.8  rail 7.4}
array set track_top    {q 10.4  in 10.4  q_b 11.0}

# Metal3 trunks and Metal1 lines
set x_trunk_q      -2.6
set x_trunk_q_b     2.6
set x_trunk_in     -14.3
set x_trunk_in_b   -11.6
set x_trunk_rail    11.0
set x_line_vss      10.2
set x_line_rail     1.6
set x_line_vddd    -14.6

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# One single-finger kit MOS whose channel is centred at x y, with its gate
# contact on one side only. The generator then centres the gate poly, not
# the channel, on the cell's origin: the channel sits 0.095 um away from
# the contact.
proc mos {name device w l x y gate_side} {
    if {$gate_side eq "top"} {
        set contacts {topc 1 botc 0}
        set origin [expr {$y + 0.095}]
    } else {
        set contacts {topc 0 botc 1}
        set origin [expr {$y - 0.095}]
    }
    set params [list w $w l $l nf 1 viasrc 0 viadrn 0 viagate 0 {*}$contacts]
    place $name [kit_cell $device $params] $x $origin
}

# x of the left (-1) or right (+1) source/drain stripe
proc stripe {x l side} {
    return [expr {$x + $side * ($l / 2.0 + 0.19)}]
}

# Metal1 from a terminal at y_from to a Metal2 track, with its via
proc drop {x y_from y_track} {
    vstrap metal1 $x $y_from $y_track 0.26
    via via1 $x $y_track
}

# Metal1 bridge from the top gate contact to the stripe on side, as in
# finger_row of procs.tcl, for a diode-connected device
proc gate_bridge {x y w l side} {
    set outer [expr {$l / 2.0 + 0.32}]
    set contact [expr {$w / 2.0 + 0.22}]
    rect metal1 [expr {$x + $side * ($l / 2.0 - 0.30)}] [expr {$y + $w / 2.0 - 0.30}] \
        [expr {$x + $side * $outer}] [expr {$y + $contact + 0.08}]
}

# A row of devices, each {name w l x left right gate}. facing is down for
# NMOS (gates below the row, whose bottom edge is at edge) and up for PMOS
# (gates above, top edge at edge). Stripes run to the middle tracks and gates
# to gate_tracks.
proc device_row {device facing edge devices gate_tracks} {
    global track_middle
    array set gate_track $gate_tracks
    set sign [expr {$facing eq "down" ? 1 : -1}]
    set gate_side [expr {$facing eq "down" ? "bottom" : "top"}]
    foreach entry $devices {
        lassign $entry name w l x left right gate
        set y [expr {$edge + $sign * $w / 2.0}]
        mos $name $device $w $l $x $y $gate_side
        drop [stripe $x $l -1] $y $track_middle($left)
        drop [stripe $x $l 1] $y $track_middle($right)
        drop $x [expr {$edge - $sign * 0.22}] $gate_track($gate)
    }
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
# sizes holds the latch devices of the cell as {w l}: pq, pq_b, nq, nq_b.

proc draw_shifter {sizes} {
    global x_pair x_latch x_out_nmos x_out_pmos x_inverter x_inverter_p
    global y_nmos_edge y_pmos_edge track_bottom track_middle track_top
    global x_trunk_q x_trunk_q_b x_trunk_in x_trunk_in_b x_trunk_rail
    global x_line_vss x_line_rail x_line_vddd
    array set size $sizes

    # ------------------------------------------------------------------------
    # NMOS row: output, latch and input pair, mirrored
    # ------------------------------------------------------------------------
    # sources outside, drains towards the axis
    lassign $size(nq) nq_w nq_l
    lassign $size(nq_b) nqb_w nqb_l
    device_row sg13_hv_nmos down $y_nmos_edge [list \
        [list xmnob 0.5    0.6    [expr {-$x_out_nmos}] vss   out_b q] \
        [list xmnq  $nq_w  $nq_l  [expr {-$x_latch}]    vss   q     q_b] \
        [list xmnr  2      1      [expr {-$x_pair}]     vss   q     in_b] \
        [list xmns  2      1      $x_pair               q_b   vss   in] \
        [list xmnqb $nqb_w $nqb_l $x_latch              q_b   vss   q] \
        [list xmno  0.5    0.6    $x_out_nmos           out   vss   q_b] \
    ] [array get track_bottom]

    # ------------------------------------------------------------------------
    # PMOS row on rail: output and latch, mirrored
    # ------------------------------------------------------------------------
    lassign $size(pq) pq_w pq_l
    lassign $size(pq_b) pqb_w pqb_l
    device_row sg13_hv_pmos up $y_pmos_edge [list \
        [list xmpob 1      0.5    [expr {-$x_out_pmos}] rail  out_b q] \
        [list xmpq  $pq_w  $pq_l  [expr {-$x_latch}]    rail  q     q_b] \
        [list xmpqb $pqb_w $pqb_l $x_latch              q_b   rail  q] \
        [list xmpo  1      0.5    $x_out_pmos           out   rail  q_b] \
    ] [array get track_top]

    # n-well on rail over the whole row, its tie strip above the gate tracks
    rect nwell -10.0 7.85 10.0 12.85
    tap_strip n -9.5 11.5 9.5 12.5
    foreach x [list [expr {-$x_line_rail}] $x_line_rail] {
        vstrap metal1 $x $track_middle(rail) 12.0 0.26
        via via1 $x $track_middle(rail)
    }

    # ------------------------------------------------------------------------
    # Input inverter on vddd, far left
    # ------------------------------------------------------------------------
    # in_b drains meet on one track; the PMOS has its own n-well on vddd
    device_row sg13_hv_nmos down $y_nmos_edge [list \
        [list xmni 0.5 0.6 $x_inverter vss in_b in] \
    ] [array get track_bottom]
    device_row sg13_hv_pmos up $y_pmos_edge [list \
        [list xmpi 2 0.5 $x_inverter_p vddd in_b in] \
    ] [array get track_top]
    rect nwell -14.95 6.85 -11.94 12.85
    tap_strip n -14.5 11.5 -12.5 12.5
    vstrap metal1 $x_line_vddd $track_middle(vddd) 12.0 0.26
    via via1 $x_line_vddd $track_middle(vddd)

    # ------------------------------------------------------------------------
    # Middle tracks
    # ------------------------------------------------------------------------
    hstrap metal2 -13.85 [expr {$x_line_vss + 0.15}] $track_middle(vss) 0.3
    hstrap metal2 -9.25 [expr {$x_trunk_rail + 0.15}] $track_middle(rail) 0.3
    hstrap metal2 -4.95 -0.75 $track_middle(q) 0.3
    hstrap metal2 0.75 4.95 $track_middle(q_b) 0.3
    hstrap metal2 -12.85 $x_trunk_in_b $track_middle(in_b) 0.3
    hstrap metal2 [expr {$x_line_vddd - 0.15}] -13.5 $track_middle(vddd) 0.3
    # out and out_b leave on short Metal2 stubs with their labels
    hstrap metal2 -9.0 -7.9 $track_middle(out_b) 0.3
    hstrap metal2 7.9 9.0 $track_middle(out) 0.3

    # ------------------------------------------------------------------------
    # Gate tracks
    # ------------------------------------------------------------------------
    hstrap metal2 [expr {-$x_out_nmos - 0.15}] [expr {$x_latch + 0.15}] $track_bottom(q) 0.3
    hstrap metal2 [expr {-$x_latch - 0.15}] [expr {$x_out_nmos + 0.15}] $track_bottom(q_b) 0.3
    hstrap metal2 $x_trunk_in_b [expr {-$x_pair + 0.15}] $track_bottom(in_b) 0.3
    hstrap metal2 $x_trunk_in [expr {$x_pair + 0.15}] $track_bottom(in) 0.3
    hstrap metal2 [expr {-$x_out_pmos - 0.15}] [expr {$x_latch + 0.15}] $track_top(q) 0.3
    hstrap metal2 [expr {-$x_latch - 0.15}] [expr {$x_out_pmos + 0.15}] $track_top(q_b) 0.3
    hstrap metal2 $x_trunk_in [expr {$x_inverter_p + 0.15}] $track_top(in) 0.3

    # ------------------------------------------------------------------------
    # Trunks
    # ------------------------------------------------------------------------
    # q and q_b run on up to their capacitors
    set y_caps 16.5
    foreach {x net} [list $x_trunk_q q $x_trunk_q_b q_b] {
        vstrap metal3 $x [expr {$track_bottom($net) - 0.2}] $y_caps 0.3
        foreach y [list $track_bottom($net) $track_middle($net) $track_top($net)] {
            via via2 $x $y
        }
    }
    vstrap metal3 $x_trunk_in [expr {$track_bottom(in) - 0.2}] [expr {$track_top(in) + 0.2}] 0.3
    via via2 $x_trunk_in $track_bottom(in)
    via via2 $x_trunk_in $track_top(in)
    vstrap metal3 $x_trunk_in_b [expr {$track_bottom(in_b) - 0.2}] [expr {$track_middle(in_b) + 0.2}] 0.3
    via via2 $x_trunk_in_b $track_bottom(in_b)
    via via2 $x_trunk_in_b $track_middle(in_b)

    # ------------------------------------------------------------------------
    # Substrate ties and vss lines
    # ------------------------------------------------------------------------
    # one strip below the gate tracks and one below the bleed stack, joined
    # on the left; Metal1 lines up both sides reach the vss track and the
    # bottom plates of the latch-node capacitors
    set y_tie -1.0
    set y_tie_low -9.2
    tap_strip p -15.0 [expr {$y_tie - 0.5}] 11.5 [expr {$y_tie + 0.5}]
    tap_strip p -10.6 [expr {$y_tie_low - 0.5}] 12.6 [expr {$y_tie_low + 0.5}]
    vstrap metal1 [expr {-$x_line_vss}] $y_tie_low $y_caps 0.26
    vstrap metal1 $x_line_vss $y_tie $y_caps 0.26
    foreach x [list [expr {-$x_line_vss}] $x_line_vss] {
        via via1 $x $track_middle(vss)
    }

    # ------------------------------------------------------------------------
    # Bleed stack, three long diodes below the tie
    # ------------------------------------------------------------------------
    # xmnb1 at the top, drain right on rail; xmnb2 drain left; xmnb3 drain
    # right, source left on the lower tie. Neighbours join on Metal1 at the
    # stripes they share.
    set x_bleed 5.5
    set bleed_l 10
    set left [stripe $x_bleed $bleed_l -1]
    set right [stripe $x_bleed $bleed_l 1]
    foreach {name y side} {xmnb1 -3.0 1 xmnb2 -5.2 -1 xmnb3 -7.4 1} {
        mos $name sg13_hv_nmos 0.5 $bleed_l $x_bleed $y top
        gate_bridge $x_bleed $y 0.5 $bleed_l $side
    }
    vstrap metal1 $left -3.0 -4.65 0.26
    vstrap metal1 $right -5.2 -6.85 0.26
    vstrap metal1 $left -7.4 $y_tie_low 0.26
    via via1 $right -3.0
    hstrap metal2 $right $x_trunk_rail -3.0 0.3
    via via2 $x_trunk_rail -3.0

    # ------------------------------------------------------------------------
    # Rail trunk, decoupling capacitor and rail diode
    # ------------------------------------------------------------------------
    vstrap metal3 $x_trunk_rail -3.2 [expr {$y_caps + 0.2}] 0.3
    stack $x_trunk_rail $track_middle(rail) 2 6
    set x_decoupling 21.4
    place xcr [kit_cell cap_cmim {w 18 l 18}] $x_decoupling 0.0
    hstrap metal6 [expr {$x_trunk_rail - 0.85}] 13.0 $track_middle(rail) 2.0
    # bottom plate to the lower tie
    stack 12.3 $y_tie_low 1 5
    # rail diode in its own n-well on vdd, drain and gate left on rail
    set x_diode 12.6
    mos xmpr sg13_hv_pmos 1 1 $x_diode $y_caps top
    gate_bridge $x_diode $y_caps 1 1 -1
    # the via sits low on the stripe, clear of the bridge above it
    set y_via [expr {$y_caps - 0.25}]
    via via2 $x_trunk_rail $y_via
    hstrap metal2 $x_trunk_rail [stripe $x_diode 1 -1] $y_via 0.3
    via via1 [stripe $x_diode 1 -1] $y_via
    rect nwell 11.14 15.38 15.4 17.62
    tap_strip n 14.1 15.9 15.1 17.1
    hstrap metal1 [stripe $x_diode 1 1] 14.1 $y_caps 0.3

    # ------------------------------------------------------------------------
    # Latch-node capacitors, mirrored above the latch
    # ------------------------------------------------------------------------
    # top plates on TopMetal1 from the q and q_b trunks, bottom plates down
    # to the vss lines
    set unit [kit_cell cap_cmim {w 4 l 4}]
    foreach {name x trunk} [list xcq -6.0 $x_trunk_q xcqb 6.0 $x_trunk_q_b] {
        place $name $unit $x $y_caps
        stack $trunk $y_caps 3 6
        hstrap metal6 $trunk [expr {$x + ($x > 0 ? -1.0 : 1.0)}] $y_caps 2.0
        set side [expr {$x > 0 ? 1 : -1}]
        stack [expr {$side * 8.2}] $y_caps 1 5
        hstrap metal1 [expr {$side * 8.2}] [expr {$side * $x_line_vss}] $y_caps 0.3
    }

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    pin_label vdd   metal1 13.6 $y_caps
    pin_label vddd  metal1 $x_line_vddd 9.5
    pin_label vss   metal1 [expr {-$x_line_vss}] 4.0
    pin_label in    metal2 [expr {$x_trunk_in + 0.1}] $track_bottom(in)
    pin_label out   metal2 8.8 $track_middle(out)
    pin_label out_b metal2 -8.8 $track_middle(out_b)
}
