# ============================================================================
# kerint_lvlshift_rest_low.tcl  drawn level shifter whose out rests low
# ============================================================================
# make layout runs it from the project's root in Magic with the kit's
# magicrc and no display, and it writes build/gds/kerint_lvlshift_rest_low.gds.
# The drawing is draw_shifter of layout/lvlshift.tcl; this script gives it
# the latch sizes of cells/kerint_lvlshift_rest_low.spice, where q_b rests high.

source [file join [file dirname [info script]] procs.tcl]
source [file join [file dirname [info script]] lvlshift.tcl]

# ----------------------------------------------------------------------------
# Latch sizes, {w l} in um
# ----------------------------------------------------------------------------

proc draw_rest_low {} {
    draw_shifter {pq {0.5 2}  pq_b {0.5 1}  nq {0.5 0.6}  nq_b {0.3 2}}
}

draw_cell kerint_lvlshift_rest_low draw_rest_low
