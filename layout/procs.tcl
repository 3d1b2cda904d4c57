# ============================================================================
# procs.tcl  row, strap, via and tap procedures of the layout scripts
# ============================================================================
# Every script in layout/ sources this file, opens its top cell with
# start_cell and ends with finish_cell. Coordinates are in um. Transistors
# and MIM units come from the kit's own generators, and every wire is a
# straight strap painted by these procedures.
#
# No procedure here may take the name of a Magic command. The kit's
# generators call Magic's own port command, and a procedure named port once
# left every generated device without its n-well and most of its Metal1.

# ----------------------------------------------------------------------------
# Units and boxes
# ----------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum $value]
}

# Magic's internal unit is 5 nm. A box set in it prints nothing.
proc internal {value} {
    return [expr {round($value * 200.0)}]
}
proc set_box {x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
}

# ----------------------------------------------------------------------------
# Straps and vias
# ----------------------------------------------------------------------------

# filled rectangle on one layer
proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# horizontal strap of width w on y from x1 to x2
proc hstrap {layer x1 x2 y w} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

# vertical strap of width w on x from y1 to y2
proc vstrap {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# strap of width w through the corners {x1 y1 x2 y2 ...}, each leg
# horizontal or vertical, every end and corner squared off by w/2
proc route {layer w corners} {
    set half [expr {$w / 2.0}]
    foreach {x1 y1} [lrange $corners 0 end-2] {x2 y2} [lrange $corners 2 end] {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Metal3 trunk at x through the heights ys, 0.3 um beyond the outer ones
proc metal3_trunk {x ys} {
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    vstrap metal3 $x [expr {$low - 0.30}] [expr {$high + 0.30}] 0.50
}

# one cut with its landing on both metals
array set cut_layers {
    via1 {metal1 metal2 0.20 0.30 0.30}
    via2 {metal2 metal3 0.20 0.40 0.40}
    via3 {metal3 metal4 0.20 0.40 0.40}
    via4 {metal4 metal5 0.20 0.40 0.40}
    via5 {metal5 metal6 0.62 0.80 1.70}
    via6 {metal6 metal7 1.90 1.90 2.00}
}
proc via {cut x y} {
    global cut_layers
    lassign $cut_layers($cut) below above size land_below land_above
    rect $below [expr {$x - $land_below / 2}] [expr {$y - $land_below / 2}] \
        [expr {$x + $land_below / 2}] [expr {$y + $land_below / 2}]
    rect $above [expr {$x - $land_above / 2}] [expr {$y - $land_above / 2}] \
        [expr {$x + $land_above / 2}] [expr {$y + $land_above / 2}]
    rect $cut [expr {$x - $size / 2}] [expr {$y - $size / 2}] \
        [expr {$x + $size / 2}] [expr {$y + $size / 2}]
}

# cuts from one metal up to another at one point
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
    }
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

# one kit cell for each parameter set, made once by the kit's generator,
# which leaves the generated cell loaded; the top cell is loaded again
proc kit_cell {device params} {
    global kit_cells top_cell
    set key "$device $params"
    if {![info exists kit_cells($key)]} {
        set kit_cells($key) [magic::gencell_makecell sg13g2::$device {*}$params]
        load $top_cell
        set_box 0 0 0 0
    }
    return $kit_cells($key)
}

# place a kit cell with its origin at x y
proc place {name cell x y} {
    set_box $x $y $x $y
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# row of single-finger MOS devices, each {name drain source gate}, placed
# from x0 at a pitch. A device whose gate is its source or drain is a dummy
# and gets a Metal1 bridge from its top gate contact to that stripe. Any
# other gate takes a via on the contact at the side of its net's track.
# tracks is a list of {net y} of the row's Metal2 tracks, and extra holds
# more generator parameters.
proc finger_row {device w l x0 y pitch devices tracks track_w {extra {}}} {
    set params [list w $w l $l nf 1 viasrc 0 viadrn 0 viagate 0 {*}$extra]
    set cell [kit_cell $device $params]
    # drain stripe left, source stripe right, gate contacts top and bottom
    set stripe [expr {$l / 2.0 + 0.19}]
    set contact [expr {$w / 2.0 + 0.22}]
    array set track $tracks
    set x $x0
    foreach entry $devices {
        lassign $entry name drain source gate
        place $name $cell $x $y
        set ends [list $drain [expr {$x - $stripe}] $source [expr {$x + $stripe}]]
        foreach {net at} $ends {
            via via1 $at $track($net)
        }
        if {$gate eq $source || $gate eq $drain} {
            set side [expr {$gate eq $source ? 1 : -1}]
            rect metal1 [expr {$x + $side * ($l / 2.0 - 0.30)}] [expr {$y + $w / 2.0 - 0.30}] \
                [expr {$x + $side * ($stripe + 0.13)}] [expr {$y + $contact + 0.08}]
        } else {
            set at [expr {$track($gate) > $y ? $y + $contact : $y - $contact}]
            via via1 $x $at
        }
        set x [expr {$x + $pitch}]
    }
    set left [expr {$x0 - $stripe - 0.2}]
    set right [expr {$x - $pitch + $stripe + 0.2}]
    foreach {net at} $tracks {
        set width [expr {abs($at - $y) > $w / 2.0 ? 0.30 : $track_w}]
        hstrap metal2 $left $right $at $width
    }
}

# ----------------------------------------------------------------------------
# Taps and labels
# ----------------------------------------------------------------------------

# tap strip with a contact row and Metal1 over it
proc tap_strip {kind x1 y1 x2 y2} {
    set diffusion [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    rect $diffusion $x1 $y1 $x2 $y2
    set middle [expr {($y1 + $y2) / 2.0}]
    rect $contact [expr {$x1 + 0.20}] [expr {$middle - 0.10}] [expr {$x2 - 0.20}] [expr {$middle + 0.10}]
    rect metal1 $x1 $y1 $x2 $y2
}

# port label on metal
proc pin_label {name layer x y} {
    set_box $x $y $x $y
    label $name center $layer
}

# ----------------------------------------------------------------------------
# Top cell and output
# ----------------------------------------------------------------------------

# open the top cell that the drawing fills
proc start_cell {name} {
    global top_cell
    set top_cell $name
    drc off
    load $name
    units internal
    set_box 0 0 0 0
}

# Runs the drawing procedure draw and writes build/gds/CELL.gds. Any error
# ends Magic with a non-zero exit and leaves no GDS behind.
proc draw_cell {cell draw} {
    set out_file build/gds/$cell.gds
    file delete -force $out_file
    if {[catch {
        start_cell $cell
        $draw
        file mkdir [file dirname $out_file]
        gds write $out_file
    } problem]} {
        file delete -force $out_file
        puts stderr "$cell: $problem"
        exit 1
    }
    puts "$cell: wrote $out_file"
    quit -noprompt
}
