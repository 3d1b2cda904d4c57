* ============================================================================
* kerint_wires_drawn.spice  the wire-load subcircuit of the drawn macro
* ============================================================================
* The drawn macro carries its real top-level wiring, which signoff's pex
* extracts, so its schematic holds no estimate in place of it. The macro's
* configuration reads this file instead of cells/kerint_wires.spice. Every
* deck that builds the channel from separate leaves reads the estimates.
* signoff's LVS fails the kit's cparasitic as an ideal element, so the
* estimates could not stay in the macro's schematic.

.subckt kerint_wires vss vref iin out aout vbp vbpc vbn vbnc foldp foldn sw_b sh_b range_b park_b
.ends kerint_wires
