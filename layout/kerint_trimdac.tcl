# ============================================================================
# kerint_trimdac.tcl  drawn unit array, steering pairs and reference of the DAC
# ============================================================================
# Run by make layout from the project's root, like kerint_core.tcl; it
# writes build/gds/kerint_trimdac.gds. Coordinates are in um, with the
# channel of the lower left dummy unit at the origin.
#
# Floorplan. All 144 units of 1u/16u (the 80-unit diode, bits of 1 to 32
# units and the fixed unit) are single-finger devices in one array of 8
# columns by 18 rows, inside a ring of dummy units. The 32, 16 and 8-unit
# bits share the array's centre as their centroid, with the diode in the
# outer rows. Each array row carries its Metal2 tracks (vdd on the contact
# stripes, the unit drains below them, the gate on the gate contacts), and
# Metal3 trunks right of the array join the rows. Below the array sit the
# reference devices and, right of them, one column of steering devices for
# each bit, fed from above by its source trunk.
#
# Devices are made with botc 0 (no lower gate contact), so that the contact
# stripes may run down to the tracks below a row. A stripe run upwards
# would pass the upper gate contact at 0.08 um.

source [file join [file dirname [info script]] procs.tcl]

# ----------------------------------------------------------------------------
# Dimensions
# ----------------------------------------------------------------------------
# Generated devices with botc 0 have their channel centre 0.095 um below
# their origin. Relative to the channel centre, the contact stripes end
# 0.07 um inside the channel width and the upper gate contact is centred
# 0.22 um beyond it.
set channel_shift  0.095

set unit_w         1
set unit_l         16
set unit_pitch     17.2
set unit_columns   10
set unit_stripe    [expr {$unit_l / 2.0 + 0.19}]
set track_pitch    0.6

# array trunks, right of the array
set x_array_end    163.85
set x_vdd          163.6
set x_gate         164.8

# steering columns, one for each bit, from x_steer at column_pitch
set x_steer        166.0
set column_pitch   4.0
set x_foldn        [expr {$x_steer + 6 * $column_pitch + 0.44}]
set x_right        193.0

# steering rows: channel centres of the xr, xt and xg rows
set y_r            -4.0
set y_t            -7.2
set y_g            -9.6
set y_bottom       -14.0

# ----------------------------------------------------------------------------
# Device helpers
# ----------------------------------------------------------------------------

proc mos_params {w l} {
    return [list w $w l $l nf 1 viasrc 0 viadrn 0 viagate 0 botc 0]
}

# place a device with its channel centred at x yc
proc mos {name device w l x yc} {
    global channel_shift
    place $name [kit_cell $device [mos_params $w $l]] $x [expr {$yc + $channel_shift}]
}

# Metal1 from a gate contact up to a Metal2 track at y_track
proc gate_up {x yc w y_track} {
    vstrap metal1 $x [expr {$yc + $w / 2.0 + 0.22}] [expr {$y_track + 0.15}] 0.26
    via via1 $x $y_track
}

# Metal1 from a contact stripe down to a Metal2 track at y_track
proc stripe_down {x yc w y_track} {
    vstrap metal1 $x [expr {$y_track - 0.15}] [expr {$yc - $w / 2.0 + 0.07}] 0.26
    via via1 $x $y_track
}

# Metal1 joining the gate contact to the stripe at side -1 (left) or 1. It
# covers a via landing on the stripe's middle, which left a notch of
# 0.05 um (M1.b) under a bridge that began higher.
proc bridge {x yc w l side} {
    rect metal1 [expr {$x + $side * ($l / 2.0 - 0.30)}] [expr {$yc - 0.15}] \
        [expr {$x + $side * ($l / 2.0 + 0.34)}] [expr {$yc + $w / 2.0 + 0.30}]
}

# ----------------------------------------------------------------------------
# Unit rows
# ----------------------------------------------------------------------------
# One row of the array at channel centre yc. roles names each column:
# dummy (all terminals on vdd), diode (drain on gate) or the drain net.
# The row's tracks are vdd on the stripes at yc, the drain nets further
# down in the order of first use, and the gate on the gate contacts.
# Where a row has several drain nets, a vdd track runs between each two,
# out to the last trunk: unshielded, the tracks of the middle rows put
# 14 to 17 fF between bit sources of 10 to 70 fF, and code edges kicked
# the sources of the other bits by up to 0.15 V. trunk_points collects
# the heights that each trunk joins.

proc unit_row {row yc roles} {
    global unit_w unit_l unit_pitch unit_stripe track_pitch trunk_x trunk_points
    global x_array_end x_vdd x_gate
    set nets {}
    foreach role $roles {
        if {$role ni {dummy diode} && $role ni $nets} {
            lappend nets $role
        }
    }
    # track level of each drain net, one pitch below the last
    set step [expr {[llength $nets] > 1 ? 2 : 1}]
    set level 1
    foreach net $nets {
        set levels($net) $level
        incr level $step
    }
    set y_gate [expr {$yc + $unit_w / 2.0 + 0.22}]
    set first_gate {}
    array set first_drain {}
    for {set column 0} {$column < [llength $roles]} {incr column} {
        set role [lindex $roles $column]
        set x [expr {$column * $unit_pitch}]
        mos xunit_${row}_$column sg13_hv_pmos $unit_w $unit_l $x $yc
        set x_drain [expr {$x - $unit_stripe}]
        via via1 [expr {$x + $unit_stripe}] $yc
        switch -- $role {
            dummy {
                via via1 $x_drain $yc
                bridge $x $yc $unit_w $unit_l 1
            }
            diode {
                bridge $x $yc $unit_w $unit_l -1
                via via1 $x $y_gate
            }
            default {
                set y_track [expr {$yc - $levels($role) * $track_pitch}]
                stripe_down $x_drain $yc $unit_w $y_track
                via via1 $x $y_gate
                if {![info exists first_drain($role)]} {
                    set first_drain($role) $x_drain
                }
            }
        }
        if {$role ne "dummy" && $first_gate eq ""} {
            set first_gate $x
        }
    }
    # vdd
    hstrap metal2 [expr {-$unit_stripe - 0.15}] $x_array_end $yc 0.3
    via via2 $x_vdd $yc
    lappend trunk_points(vdd) $yc
    # gate
    if {$first_gate ne ""} {
        hstrap metal2 [expr {$first_gate - 0.15}] [expr {$x_gate + 0.25}] $y_gate 0.3
        via via2 $x_gate $y_gate
        lappend trunk_points(gate) $y_gate
    }
    # drains, and the vdd shields between them
    set x_end 0.0
    foreach net $nets {
        set y_track [expr {$yc - $levels($net) * $track_pitch}]
        hstrap metal2 [expr {$first_drain($net) - 0.15}] [expr {$trunk_x($net) + 0.25}] $y_track 0.3
        via via2 $trunk_x($net) $y_track
        lappend trunk_points($net) $y_track
        set x_end [expr {max($x_end, $trunk_x($net) + 0.25)}]
    }
    foreach net [lrange $nets 1 end] {
        set y_shield [expr {$yc - ($levels($net) - 1) * $track_pitch}]
        hstrap metal2 [expr {-$unit_stripe - 0.15}] $x_end $y_shield 0.3
        via via2 $x_vdd $y_shield
    }
}

# n-well tap strip across the array, joined to the vdd trunk
proc array_tap {y_low} {
    global unit_stripe x_vdd trunk_points
    set y_high [expr {$y_low + 0.6}]
    tap_strip n [expr {-$unit_stripe - 0.2}] $y_low [expr {$x_vdd + 0.3}] $y_high
    set y_middle [expr {$y_low + 0.3}]
    stack $x_vdd $y_middle 1 3
    lappend trunk_points(vdd) $y_middle
}

# vertical Metal3 trunk of a net through all its points
proc trunk {net} {
    global trunk_x trunk_points
    metal3_trunk $trunk_x($net) $trunk_points($net)
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

proc draw_trimdac {} {
    global unit_w unit_l unit_pitch unit_columns trunk_x trunk_points
    global x_vdd x_gate x_steer column_pitch x_foldn x_right
    global y_r y_t y_g y_bottom

    array set trunk_x [list vdd $x_vdd gate $x_gate foldn $x_foldn]
    for {set bit 0} {$bit < 6} {incr bit} {
        set trunk_x(s$bit) [expr {$x_steer + $bit * $column_pitch + 0.44}]
    }

    # ------------------------------------------------------------------------
    # Unit array
    # ------------------------------------------------------------------------
    # Rows from the bottom. The two middle rows hold the 8, 4, 2 and 1-unit
    # bits and the fixed unit, each bit placed point-symmetric about the
    # array's centre; the 16 and 32-unit bits take whole rows, symmetric
    # about the same centre.
    set dummies [lrepeat $unit_columns dummy]
    set diode   [list dummy {*}[lrepeat 8 diode] dummy]
    set bit5    [list dummy {*}[lrepeat 8 s5] dummy]
    set bit4    [list dummy {*}[lrepeat 8 s4] dummy]
    set rows [list \
        $dummies $diode $diode $diode $diode $diode $bit5 $bit5 $bit4 \
        {dummy s3 s2 s3 s1 s0    s3 s2 s3 dummy} \
        {dummy s3 s2 s3 foldn s1 s3 s2 s3 dummy} \
        $bit4 $bit5 $bit5 $diode $diode $diode $diode $diode $dummies]
    # Rows are 2 um apart. The middle rows have seven tracks below them
    # and need 5.6 um, and an n-well tap lies below the lower one.
    set yc 0.0
    for {set row 0} {$row < [llength $rows]} {incr row} {
        if {$row == 9} {
            set yc [expr {$yc + 6.3}]
        } elseif {$row == 10} {
            set yc [expr {$yc + 5.6}]
        } elseif {$row > 0} {
            set yc [expr {$yc + 2.0}]
        }
        unit_row $row $yc [lindex $rows $row]
        if {$row == 8} {
            array_tap [expr {$yc + 1.05}]
        }
    }
    set y_top $yc
    array_tap -1.8
    array_tap [expr {$y_top + 1.1}]
    set x_left [expr {-$unit_pitch / 2.0 - 1.0}]
    rect nwell $x_left -2.4 [expr {$x_gate - 0.6}] [expr {$y_top + 2.1}]

    # ------------------------------------------------------------------------
    # Reference
    # ------------------------------------------------------------------------
    # xref and xrefc at the height of the xr row, in the well below the
    # array, with the mirror xnd and xnm below them outside the well
    set x_ref   150.0
    set x_refc  152.78
    set x_nd    150.0
    set x_nm    155.4
    set y_n     -11.0
    set y_bias  [expr {$y_r + 1.3}]
    set y_ref_n [expr {$y_g + 1.3}]
    mos xref  sg13_hv_pmos 0.8 2 $x_ref  $y_r
    mos xrefc sg13_hv_pmos 0.8 1 $x_refc $y_r
    mos xnd   sg13_hv_nmos 2   4 $x_nd   $y_n
    mos xnm   sg13_hv_nmos 2   4 $x_nm   $y_n
    rect nwell 146.5 -5.3 [expr {$x_gate - 0.6}] -2.4
    # xref source up to the vdd tap below the array
    stack [expr {$x_ref - 1.19}] $y_r 1 3
    vstrap metal3 [expr {$x_ref - 1.19}] [expr {$y_r - 0.2}] -1.3 0.3
    stack [expr {$x_ref - 1.19}] -1.5 1 3
    # ref_s between the pair
    rect metal1 [expr {$x_ref + 1.06}] [expr {$y_r - 0.33}] [expr {$x_refc - 0.56}] [expr {$y_r + 0.33}]
    # gates: vbp to the left, vbpc on to the xr row
    gate_up $x_ref $y_r 0.8 $y_bias
    hstrap metal2 146.0 [expr {$x_ref + 0.15}] $y_bias 0.3
    gate_up $x_refc $y_r 0.8 $y_bias
    # ref_n: xrefc drain, xnd drain and gate, xnm gate
    stripe_down [expr {$x_refc + 0.69}] $y_r 0.8 $y_ref_n
    bridge $x_nd $y_n 2 4 -1
    gate_up $x_nd $y_n 2 $y_ref_n
    gate_up $x_nm $y_n 2 $y_ref_n
    # sources on the substrate tie strip
    tap_strip p 146.0 [expr {$y_bottom}] 160.0 [expr {$y_bottom + 0.6}]
    foreach x [list [expr {$x_nd + 2.19}] [expr {$x_nm - 2.19}]] {
        vstrap metal1 $x [expr {$y_bottom + 0.3}] [expr {$y_n - 0.5}] 0.26
    }
    # xnm drain to the gate trunk
    via via1 [expr {$x_nm + 2.19}] $y_n
    hstrap metal2 [expr {$x_nm + 2.04}] [expr {$x_gate + 0.25}] $y_n 0.3
    via via2 $x_gate $y_n
    lappend trunk_points(gate) $y_n

    # ------------------------------------------------------------------------
    # Steering columns
    # ------------------------------------------------------------------------
    # Column of bit b from x = x_steer + 4 b: xr at x with its source stripe
    # under the bit's trunk, xt with its source stripe under the same trunk
    # and xg straight below xt. The pin device's gate leaves on a Metal3
    # line at x + 3 down to the lower edge. xg once sat 0.88 um right of
    # xt, and the thick-oxide shapes of the two, drawn cell by cell, then
    # met in a neck of 0.84 um (TGO.f).
    set y_foldp  [expr {$y_r - 1.0}]
    set y_stub   [expr {$y_t + 1.3}]
    set y_foldn  [expr {$y_g - 1.0}]
    for {set bit 0} {$bit < 6} {incr bit} {
        set x [expr {$x_steer + $bit * $column_pitch}]
        set w [expr {$bit < 4 ? 0.5 : 1.0}]
        mos xr$bit sg13_hv_pmos $w 0.5 $x $y_r
        mos xt$bit sg13_hv_pmos $w 0.5 [expr {$x + 0.88}] $y_t
        mos xg$bit sg13_hv_pmos $w 0.5 [expr {$x + 0.88}] $y_g
        # xr: foldp down, s on the trunk, gate up to vbpc
        stripe_down [expr {$x - 0.44}] $y_r $w $y_foldp
        stack [expr {$x + 0.44}] $y_r 1 3
        gate_up $x $y_r $w $y_bias
        lappend trunk_points(s$bit) $y_r $y_t
        # xt: s on the trunk, c down to xg, gate to its pin line
        stack [expr {$x + 0.44}] $y_t 1 3
        stack [expr {$x + 1.32}] $y_t 1 3
        vstrap metal3 [expr {$x + 1.32}] $y_g $y_t 0.3
        gate_up [expr {$x + 0.88}] $y_t $w $y_stub
        hstrap metal2 [expr {$x + 0.73}] [expr {$x + 3.2}] $y_stub 0.3
        via via2 [expr {$x + 3.0}] $y_stub
        vstrap metal3 [expr {$x + 3.0}] $y_bottom [expr {$y_stub + 0.2}] 0.3
        pin_label t$bit metal3 [expr {$x + 3.0}] [expr {$y_bottom + 0.3}]
        # xg: c from xt, foldn down, gate up to ref_n
        stack [expr {$x + 1.32}] $y_g 1 3
        stripe_down [expr {$x + 0.44}] $y_g $w $y_foldn
        gate_up [expr {$x + 0.88}] $y_g $w $y_ref_n
    }
    set x_last [expr {$x_steer + 5 * $column_pitch}]
    hstrap metal2 [expr {$x_refc - 0.15}] [expr {$x_last + 0.15}] $y_bias 0.3
    hstrap metal2 [expr {$x_steer - 0.59}] $x_right $y_foldp 0.3
    hstrap metal2 [expr {$x_nd - 0.15}] [expr {$x_last + 1.03}] $y_ref_n 0.3
    hstrap metal2 [expr {$x_steer + 0.29}] $x_right $y_foldn 0.3
    via via2 $x_foldn $y_foldn
    lappend trunk_points(foldn) $y_foldn
    # n-well of the columns with its tap, joined to the vdd trunk
    rect nwell [expr {$x_vdd - 0.6}] -12.5 $x_right -1.0
    tap_strip n [expr {$x_vdd - 0.3}] -12.0 [expr {$x_right - 0.5}] -11.4
    stack $x_vdd -11.7 1 3
    lappend trunk_points(vdd) -11.7

    # ------------------------------------------------------------------------
    # Trunks
    # ------------------------------------------------------------------------
    foreach net {vdd gate s0 s1 s2 s3 s4 s5 foldn} {
        trunk $net
    }

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    pin_label vdd   metal3 $x_vdd 10.0
    pin_label vss   metal1 153.0 [expr {$y_bottom + 0.3}]
    pin_label foldp metal2 [expr {$x_right - 0.3}] $y_foldp
    pin_label foldn metal2 [expr {$x_right - 0.3}] $y_foldn
    pin_label vbp   metal2 146.3 $y_bias
    pin_label vbpc  metal2 [expr {$x_last - 0.3}] $y_bias
}

draw_cell kerint_trimdac draw_trimdac
