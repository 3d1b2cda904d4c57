* ============================================================================
* wiring_estimates.spice  wire loads that match wiring_macro.ext
* ============================================================================
* The nets, returns and values of cells/kerint_wires.spice.

.subckt kerint_wires vss vref iin out aout vbp vbpc vbn vbnc foldp foldn sw_b sh_b range_b park_b
xwiin    iin     vref  cparasitic  c=30f
xwout    out     vss   cparasitic  c=60f
xwaout   aout    vss   cparasitic  c=50f
xwvbp    vbp     vss   cparasitic  c=60f
xwvbpc   vbpc    vss   cparasitic  c=40f
xwvbn    vbn     vss   cparasitic  c=30f
xwvbnc   vbnc    vss   cparasitic  c=30f
xwfoldp  foldp   vss   cparasitic  c=20f
xwfoldn  foldn   vss   cparasitic  c=20f
xwsw     sw_b    vss   cparasitic  c=30f
xwsh     sh_b    vss   cparasitic  c=30f
xwrange  range_b vss   cparasitic  c=30f
xwpark   park_b  vss   cparasitic  c=30f
.ends kerint_wires
