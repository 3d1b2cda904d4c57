* ============================================================================
* kerint_wires.spice  estimated top-level wire loads of the channel
* ============================================================================
* Every net that joins two leaves of kerint carries its estimated top-level
* capacitance here, and only here. cells/kerint.spice instantiates this
* subcircuit, and so does every bench deck that builds the channel from
* separate leaves for a transient, AC or noise run, so that there is one top
* level. DC-only decks leave it out. The kit's cparasitic scales with the
* cap corner. signoff's LVS leaves these loads aside, and layout/wiring.py
* holds the drawn macro's extracted top-level capacitance of each net
* against its value here.
*
* The iin strap runs between vref guards and under a vss shield, so most of
* its capacitance is to vref: its estimate hangs on vref.

.subckt kerint_wires vss vref iin out aout vbp vbpc vbn vbnc foldp foldn sw_b sh_b range_b park_b

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
* guarded strap from the south edge to sum
xwiin    iin     vref  cparasitic  c=30f
* the vss shield over the Cc top plates, and the strap to the follower
xwout    out     vss   cparasitic  c=120f
* follower to the north edge
xwaout   aout    vss   cparasitic  c=50f

* ----------------------------------------------------------------------------
* Bias and folding nets
* ----------------------------------------------------------------------------
* the bias block to the core, the trim DAC and the follower
xwvbp    vbp     vss   cparasitic  c=60f
xwvbpc   vbpc    vss   cparasitic  c=40f
xwvbn    vbn     vss   cparasitic  c=30f
xwvbnc   vbnc    vss   cparasitic  c=30f
* trim DAC to the core
xwfoldp  foldp   vss   cparasitic  c=20f
xwfoldn  foldn   vss   cparasitic  c=20f

* ----------------------------------------------------------------------------
* Switch gates
* ----------------------------------------------------------------------------
* shifters to the core's pocket, the longest straps
xwsw     sw_b    vss   cparasitic  c=30f
xwsh     sh_b    vss   cparasitic  c=30f
xwrange  range_b vss   cparasitic  c=30f
xwpark   park_b  vss   cparasitic  c=30f

.ends kerint_wires
