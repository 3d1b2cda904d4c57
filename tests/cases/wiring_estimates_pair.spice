* ============================================================================
* wiring_estimates_pair.spice  wire loads that match wiring_pair.ext
* ============================================================================
.subckt pair_wires vss first second
xwfirst   first   vss  cparasitic  c=10f
xwsecond  second  vss  cparasitic  c=20f
.ends pair_wires
