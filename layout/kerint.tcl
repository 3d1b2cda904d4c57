# ============================================================================
# kerint.tcl  the channel drawn as one macro from its leaves
# ============================================================================
# make macro runs it from the project's root in Magic with the kit's magicrc
# and no display, after make layout has drawn the leaves, as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/kerint.tcl
# It reads the leaves' GDS, places them as subcells and joins them with
# straight straps drawn by the procedures of layout/procs.tcl. It writes
# build/gds/kerint.gds. Coordinates are in um, the macro's lower left
# corner is the origin.
#
# Floorplan. The bias block (mirrored) and the core fill the lower row, iin
# enters on the south edge straight below the summing node. The trim DAC
# (mirrored, its pin tail hanging over the bias block), the three shifters
# (turned a quarter clockwise) and the follower (turned the same way) fill
# the upper row, so that every vddd-level pin, the trim pins and aout lie on
# the north edge. The bias, trim DAC and follower use Metal1 to Metal3
# only, so the top level runs over them on Metal4 to TopMetal1.
#
# Layers of the top level:
#   Metal3     vref guard under iin, vddd along the shifters
#   Metal4     iin and its guards, most bias links, foldn, the trim pins,
#              the vdd band into the shifters and the follower
#   Metal5     switch-gate lines, foldp, vbn, the vbp and vbpc risers
#   TopMetal1  vdd rail, out from the Cc array to the follower
#   TopMetal2  vss comb over the lower row, the shifters and the follower,
#              the shield over the MIM array and the iin strap

source [file join [file dirname [info script]] procs.tcl]

# ----------------------------------------------------------------------------
# Leaves and their placement
# ----------------------------------------------------------------------------
# Each leaf is {cell orientation x y}: Magic's getcell orientation (h
# mirrors left to right, 90 turns a quarter clockwise) and the point where
# the leaf's own origin lands.
array set leaves {
    xbias    {kerint_bias               h   40.25   0.03}
    xcore    {kerint_core               0   86.00  -2.05}
    xtrim    {kerint_trimdac            h  193.00  90.35}
    xshrange {kerint_lvlshift_rest_low  90 214.33 123.50}
    xshreset {kerint_lvlshift_rest_high 90 244.16 123.50}
    xshshunt {kerint_lvlshift_rest_low  90 273.99 123.50}
    xfollow  {kerint_follower           90 300.00 135.03}
}
set leaf_order {xbias xcore xtrim xshrange xshreset xshshunt xfollow}

# macro outline
set width  313.90
set height 138.53

# A point given in a leaf's own coordinates, in the macro's.
proc at {leaf x y} {
    global leaves
    lassign $leaves($leaf) cell orientation x0 y0
    switch -- $orientation {
        0  {return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]}
        h  {return [list [expr {$x0 - $x}] [expr {$y0 + $y}]]}
        90 {return [list [expr {$x0 + $y}] [expr {$y0 - $x}]]}
    }
    error "unknown orientation $orientation"
}
proc at_x {leaf x y} {return [lindex [at $leaf $x $y] 0]}
proc at_y {leaf x y} {return [lindex [at $leaf $x $y] 1]}

# Each port is a labelled square of its strap's width at the macro's edge,
# which the LEF abstract takes as the pin: edge is south or north, size the
# square's side. The GDS keeps the pin but not Magic's port order, which
# layout/kerint_lef.tcl gives.
proc port_label {name layer x edge size} {
    global height
    set half [expr {$size / 2.0}]
    if {$edge eq "south"} {
        set_box [expr {$x - $half}] 0.0 [expr {$x + $half}] $size
    } else {
        set_box [expr {$x - $half}] [expr {$height - $size}] [expr {$x + $half}] $height
    }
    label $name center $layer
    port make
}

# Leaves come from their own GDS. A kit cell that two leaves share keeps its
# first definition: the generator names a cell by its parameters. The cells
# are read as layout, not kept as GDS records, since Magic writes a shared
# cell's wells and implants where it is used.
proc read_leaves {} {
    global leaves
    set cells {}
    foreach name [array names leaves] {
        set cell [lindex $leaves($name) 0]
        if {[lsearch -exact $cells $cell] < 0} {
            lappend cells $cell
            gds read build/gds/$cell.gds
        }
    }
}

proc place_leaves {} {
    global leaves leaf_order
    foreach name $leaf_order {
        lassign $leaves($name) cell orientation x y
        set_box $x $y $x $y
        if {$orientation eq "0"} {
            getcell $cell child 0 0 parent [um $x] [um $y]
        } else {
            getcell $cell $orientation child 0 0 parent [um $x] [um $y]
        }
        identify $name
    }
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

proc draw_macro {} {
    global width height
    place_leaves

    # ------------------------------------------------------------------------
    # Summing node: iin strap, vref guard and its pin
    # ------------------------------------------------------------------------
    # iin runs on Metal4 from the south edge straight up to the core's sum
    # trunk, between two vref straps on Metal4 with vref on Metal3 below.
    # The Metal3 guard stops short of the sum trunk's lower end.
    set x_iin   [at_x xcore 32.5 0]
    set y_sum   [at_y xcore 0 38.0]
    set x_guard_left  [expr {$x_iin - 0.8}]
    set x_guard_right [expr {$x_iin + 0.8}]
    set y_guard_m3    [expr {[at_y xcore 0 32.98] - 0.55}]
    set y_guard_top   [expr {$y_sum + 1.0}]
    vstrap metal4 $x_iin 0.0 [expr {$y_sum + 0.2}] 0.4
    via via3 $x_iin $y_sum
    rect metal3 [expr {$x_iin - 1.5}] 0.0 [expr {$x_guard_right + 0.2}] $y_guard_m3
    foreach x [list $x_guard_left $x_guard_right] {
        vstrap metal4 $x 0.0 $y_guard_top 0.4
        foreach y [list 1.0 [expr {$y_guard_m3 - 0.5}]] {
            via via3 $x $y
        }
    }
    # left guard on to the core's ref trunk
    set x_ref [at_x xcore 31.0 0]
    set y_ref [at_y xcore 0 52.0]
    route metal4 0.4 [list $x_guard_left $y_guard_top $x_guard_left $y_ref $x_ref $y_ref]
    via via3 $x_ref $y_ref
    port_label iin   metal4 $x_iin south 0.4
    port_label vref  metal3 [expr {$x_iin - 1.2}] south 0.4

    # ------------------------------------------------------------------------
    # ibias to the south edge
    # ------------------------------------------------------------------------
    set x_ibias [at_x xbias -4.5 0]
    stack $x_ibias 19.0 3 4
    vstrap metal4 $x_ibias 0.0 19.2 0.4
    port_label ibias metal4 $x_ibias south 0.4

    # ------------------------------------------------------------------------
    # Bias links
    # ------------------------------------------------------------------------
    # The bias block's trunks face the core's left edge, where the core's
    # bias pins leave on Metal2. Each link climbs from a trunk, runs across
    # on Metal4 or Metal5 and drops onto the pin 0.5 um inside the core.
    set x_pin [at_x xcore -35.5 0]
    # vbn on Metal5
    set x_vbn [at_x xbias -7.5 0]
    set y_vbn [at_y xcore 0 14.97]
    stack $x_vbn 30.0 3 5
    route metal5 0.4 [list $x_vbn 30.0 $x_vbn $y_vbn $x_pin $y_vbn]
    stack $x_pin $y_vbn 2 5
    # vbnc on Metal4
    set x_vbnc [at_x xbias -6.5 0]
    set y_vbnc [at_y xcore 0 27.72]
    stack $x_vbnc 36.0 3 4
    route metal4 0.4 [list $x_vbnc 36.0 $x_vbnc $y_vbnc $x_pin $y_vbnc]
    stack $x_pin $y_vbnc 2 4
    # vbp on Metal4 from its trunk to the core
    set x_vbp [at_x xbias -5.5 0]
    set y_vbp [at_y xcore 0 74.52]
    stack $x_vbp 63.0 3 4
    route metal4 0.4 [list $x_vbp 63.0 $x_vbp $y_vbp $x_pin $y_vbp]
    stack $x_pin $y_vbp 2 4
    # vbpc on Metal5 up the west edge, Metal4 across to the core
    set x_vbpc [at_x xbias 39.0 0]
    set y_vbpc [at_y xcore 0 80.72]
    set y_trim_bias [at_y xtrim 0 -2.7]
    stack $x_vbpc 60.0 3 5
    vstrap metal5 $x_vbpc 59.8 [expr {$y_trim_bias + 0.2}] 0.4
    via via4 $x_vbpc $y_vbpc
    route metal4 0.4 [list $x_vbpc $y_vbpc $x_pin $y_vbpc]
    stack $x_pin $y_vbpc 2 4
    # vbpc on to the trim DAC's vbpc track
    set x_trim_vbpc [at_x xtrim 155.0 0]
    route metal5 0.4 [list $x_vbpc $y_trim_bias $x_trim_vbpc $y_trim_bias]
    stack $x_trim_vbpc $y_trim_bias 2 5
    # vbp from the core's vbp track up on Metal5, across to the trim DAC's
    # vbp track on Metal4, on to the follower along the north edge
    set x_riser     80.0
    set y_vbp_trim  [expr {$y_trim_bias + 0.85}]
    set y_vbp_north 134.5
    set x_trim_vbp  [at_x xtrim 147.25 0]
    stack $x_riser $y_vbp 2 5
    vstrap metal5 $x_riser [expr {$y_vbp - 0.2}] [expr {$y_vbp_north + 0.2}] 0.4
    via via4 $x_riser $y_vbp_trim
    route metal4 0.4 [list $x_riser $y_vbp_trim $x_trim_vbp $y_vbp_trim $x_trim_vbp $y_trim_bias]
    stack $x_trim_vbp $y_trim_bias 2 4
    set x_follow_vbp [at_x xfollow 1.6 -2.22]
    set y_follow_vbp [at_y xfollow 1.6 -2.22]
    route metal5 0.4 [list $x_riser $y_vbp_north $x_follow_vbp $y_vbp_north $x_follow_vbp $y_follow_vbp]
    stack $x_follow_vbp $y_follow_vbp 2 5

    # ------------------------------------------------------------------------
    # Folding nodes from the trim DAC
    # ------------------------------------------------------------------------
    # foldp on Metal5 and foldn on Metal4, from the DAC's tracks at its
    # tail to the core's folding trunks
    set x_foldp_trim [at_x xtrim 167.6 0]
    set y_foldp_trim [at_y xtrim 0 -5.0]
    set x_foldp      [at_x xcore -28.0 0]
    set y_foldp      [at_y xcore 0 45.0]
    stack $x_foldp_trim $y_foldp_trim 2 5
    route metal5 0.4 [list $x_foldp_trim $y_foldp_trim $x_foldp $y_foldp_trim $x_foldp $y_foldp]
    stack $x_foldp $y_foldp 3 5
    set x_foldn_trim [at_x xtrim 167.5 0]
    set y_foldn_trim [at_y xtrim 0 -10.6]
    set x_foldn      [at_x xcore 28.0 0]
    set y_foldn      [at_y xcore 0 42.0]
    stack $x_foldn_trim $y_foldn_trim 2 4
    route metal4 0.4 [list $x_foldn_trim $y_foldn_trim $x_foldn $y_foldn_trim $x_foldn $y_foldn]
    via via3 $x_foldn $y_foldn

    # ------------------------------------------------------------------------
    # Trim pins to the north edge
    # ------------------------------------------------------------------------
    # Each pin climbs on Metal4 from the DAC's tail, runs east over the DAC
    # and rises to the north edge beside the shifters. t0, nearest the
    # core, takes the lowest track and the easternmost pin.
    set y_trim_pins [at_y xtrim 0 -6.35]
    set y_trim_top  [at_y xtrim 0 -5.7]
    for {set bit 0} {$bit <= 5} {incr bit} {
        set x_tail  [at_x xtrim [expr {169.0 + 4.0 * $bit}] 0]
        set y_track [expr {126.5 + 1.0 * $bit}]
        set x_pin_t [expr {199.0 - 1.0 * $bit}]
        # the pin's top is filled out to full width under the landing
        rect metal3 [expr {$x_tail - 0.2}] [expr {$y_trim_pins - 0.2}] [expr {$x_tail + 0.2}] $y_trim_top
        via via3 $x_tail $y_trim_pins
        route metal4 0.4 [list $x_tail $y_trim_pins $x_tail $y_track $x_pin_t $y_track $x_pin_t [expr {$height - 0.2}]]
        port_label t$bit metal4 $x_pin_t north 0.4
    }

    # ------------------------------------------------------------------------
    # Switch gates
    # ------------------------------------------------------------------------
    # Each gate pin in the core's pocket climbs on Metal5 past out's Metal4
    # strap, runs east on Metal5 between the core and the shifters, and
    # drops from its shifter on Metal4. The westernmost pin takes the
    # highest line, so that no Metal5 line crosses another.
    set gates {
        sh_b    37.00 48.00  91.3 xshshunt -8.45
        sw_b    40.50 48.20  90.3 xshreset -8.45
        park_b  43.60 53.22  89.3 xshrange  8.45
        range_b 46.40 61.22  88.3 xshrange -8.45
    }
    # sw_b's track lies 0.22 um from out's, too near for a via landing, so
    # a Metal2 stub carries it up first
    vstrap metal2 [at_x xcore 40.5 0] [at_y xcore 0 47.1] [at_y xcore 0 48.3] 0.3
    foreach {net x_core y_core y_line shifter x_out} $gates {
        set x [at_x xcore $x_core 0]
        set y [at_y xcore 0 $y_core]
        # drop inside the shifter: out_b along y 4.8, out along y 5.8
        set y_drop [expr {$x_out < 0 ? 4.8 : 5.8}]
        set x_drop [at_x $shifter 0 $y_drop]
        stack $x $y 2 5
        route metal5 0.4 [list $x $y $x $y_line $x_drop $y_line]
        via via4 $x_drop $y_line
        lassign [at $shifter $x_out 6.8] x_pin y_pin
        lassign [at $shifter $x_out $y_drop] x_jog y_jog
        stack $x_pin $y_pin 2 4
        route metal4 0.4 [list $x_pin $y_pin $x_jog $y_jog $x_drop [at_y $shifter 31.0 0] $x_drop $y_line]
    }

    # ------------------------------------------------------------------------
    # out to the follower through the Cc array
    # ------------------------------------------------------------------------
    # The Cc column at the core's east end has its top plates on out. A
    # TopMetal1 strap leaves the upper unit's plate northwards to the
    # follower's input, where it drops to Metal3 and across to the input.
    set x_out_strap 297.0
    set y_cc_plate  [at_y xcore 0 85.5]
    lassign [at xfollow 20.5 2.72] x_follow_in y_follow_in
    vstrap metal6 $x_out_strap $y_cc_plate [expr {$y_follow_in + 1.0}] 2.0
    stack $x_out_strap $y_follow_in 3 6
    route metal3 0.4 [list $x_out_strap $y_follow_in $x_follow_in $y_follow_in]
    via via2 $x_follow_in $y_follow_in
    # aout up to the north edge on Metal3
    lassign [at xfollow 14.0 -1.0] x_aout y_aout
    via via2 $x_aout $y_aout
    vstrap metal3 $x_aout [expr {$y_aout - 0.2}] $height 0.4
    port_label aout metal3 $x_aout north 0.4

    # ------------------------------------------------------------------------
    # Shifter inputs, vddd and vdd
    # ------------------------------------------------------------------------
    # Each shifter's input track already reaches its north side on Metal2
    # and is carried on to the edge. vddd joins the three input stages on
    # Metal3 along the north side. vdd comes in on Metal4 from the TopMetal1
    # rail and drops into each shifter at its own vdd pad.
    set y_vddd [at_y xshrange -13.6 0]
    set y_vdd_band 137.2
    foreach {shifter pin} {xshreset reset_on  xshshunt shunt_on  xshrange range10} {
        set x_in [at_x $shifter 0 0.3]
        vstrap metal2 $x_in [at_y $shifter -14.3 0] $height 0.4
        port_label $pin metal2 $x_in north 0.4
        lassign [at $shifter -13.6 8.0] x y
        stack $x $y 1 3
        lassign [at $shifter -13.7 18.5] x_top y_top
        lassign [at $shifter 14.1 18.5] x_low y_low
        lassign [at $shifter 14.1 16.5] x_pad y_pad
        route metal4 0.4 [list $x_top $y_vdd_band $x_low $y_low $x_pad $y_pad]
        stack $x_pad $y_pad 1 4
    }
    set x_vddd_west [at_x xshrange 0 8.0]
    set x_vddd_east [at_x xshshunt 0 12.0]
    hstrap metal3 [expr {$x_vddd_west - 0.2}] [expr {$x_vddd_east + 0.2}] $y_vddd 0.4
    vstrap metal3 $x_vddd_east $y_vddd $height 0.4
    port_label vddd metal3 $x_vddd_east north 0.4

    # ------------------------------------------------------------------------
    # vdd
    # ------------------------------------------------------------------------
    # A TopMetal1 rail along the north edge over the trim DAC, with drops to
    # the core's two vdd trunks, the bias block and the DAC, and a Metal4
    # band on to the shifters and the follower.
    set y_rail [expr {$height - 1.2}]
    hstrap metal6 0.0 202.0 $y_rail 2.4
    port_label vdd metal6 100.0 north 2.0
    foreach x_trunk {-17.0 17.0} {
        set x [at_x xcore $x_trunk 0]
        set y [at_y xcore 0 86.55]
        stack $x $y 3 6
        vstrap metal6 $x [expr {$y - 0.85}] $y_rail 2.0
    }
    # bias block: its vdd trunk on the west edge, out to TopMetal1 on Metal4
    set x_bias_vdd [at_x xbias 40.0 0]
    stack $x_bias_vdd 67.5 3 4
    route metal4 0.4 [list $x_bias_vdd 67.5 3.0 67.5]
    stack 3.0 67.5 4 6
    vstrap metal6 3.0 66.65 $y_rail 2.0
    # trim DAC's vdd trunk under the rail
    set x_trim_vdd [at_x xtrim 163.6 0]
    stack $x_trim_vdd $y_vdd_band 3 6
    # band to the shifters and the follower
    stack 200.5 $y_vdd_band 4 6
    lassign [at xfollow 5.0 1.0] x_follow_vdd y_follow_vdd
    route metal4 0.4 [list 200.5 $y_vdd_band $x_follow_vdd $y_vdd_band $x_follow_vdd $y_follow_vdd]
    stack $x_follow_vdd $y_follow_vdd 2 4

    # ------------------------------------------------------------------------
    # vss comb and substrate ties
    # ------------------------------------------------------------------------
    # TopMetal2 carries vss as a comb, since no TopMetal2 may be wider than
    # 30 um without slits and no slit may lie on a MIM (Slt.c, Slt.e1). A
    # spine runs along the south edge. Its teeth cover the bias block and
    # the OTA's vss trunks, the iin strap, and each column of the MIM array
    # as a shield, 5.1 um apart (TM2.bR). The east tooth carries on north
    # over the follower, with a branch west over the shifters. Every leaf's
    # vss climbs to it. A row of substrate ties under the shifters
    # separates them from the core.
    rect metal7 0.0 0.0 $width 20.0
    rect metal7 34.0 0.0 56.0 80.0
    rect metal7 113.0 0.0 124.0 42.0
    set y_array [at_y xcore 0 88.0]
    for {set column 0} {$column < 6} {incr column} {
        set x [at_x xcore [expr {63.45 + 30.0 * $column}] 0]
        set top [expr {$column == 5 ? $height : $y_array}]
        rect metal7 [expr {$x - 12.45}] 0.0 [expr {$x + 12.45}] $top
    }
    rect metal7 [at_x xshrange 0 -9.73] 125.0 [expr {[at_x xcore 213.45 0] + 12.45}] 134.0
    port_label vss metal7 200.0 south 2.0
    # core's two vss trunks
    foreach x_trunk {-32.5 35.5} {
        stack [at_x xcore $x_trunk 0] [at_y xcore 0 17.05] 3 7
    }
    # bias block's vss trunk
    stack [at_x xbias -8.5 0] 40.0 3 7
    # trim DAC's vss rail at its tail
    lassign [at xtrim 157.0 -13.3] x y
    stack $x $y 1 7
    # shifters' vss
    foreach shifter {xshreset xshshunt xshrange} {
        lassign [at $shifter -6.0 -1.0] x y
        stack $x $y 1 7
    }
    # follower's vss
    lassign [at xfollow 27.5 4.0] x y
    stack $x $y 2 7
    # tie row under the shifters
    set x_ties_west [expr {[at_x xshrange 0 -9.73] + 0.5}]
    set x_ties_east [expr {[at_x xshshunt 0 19.1] - 0.5}]
    tap_strip p $x_ties_west 89.6 $x_ties_east 90.6
    stack [expr {$x_ties_east - 0.6}] 90.1 1 7
}

read_leaves
draw_cell kerint draw_macro
