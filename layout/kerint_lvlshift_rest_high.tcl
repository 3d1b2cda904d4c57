# ============================================================================
# kerint_lvlshift_rest_high.tcl  drawn level shifter whose out rests high
# ============================================================================
# make layout runs it from the project's root in Magic with the kit's
# magicrc and no display, and it writes build/gds/kerint_lvlshift_rest_high.gds.
# The drawing is draw_shifter of layout/lvlshift.tcl; this script gives it
# the latch sizes of cells/kerint_lvlshift_rest_high.spice, where q rests high.

source [file join [file dirname [info script]] procs.tcl]
source [file join [file dirname [info script]] lvlshift.tcl]

# ----------------------------------------------------------------------------
# Latch sizes, {w l} in um
# ----------------------------------------------------------------------------

proc draw_rest_high {} {
    draw_shifter {pq {0.5 1}  pq_b {0.5 2}  nq {0.3 2}    nq_b {0.5 0.6}}
}

draw_cell kerint_lvlshift_rest_high draw_rest_high
