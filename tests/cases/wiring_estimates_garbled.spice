* ============================================================================
* wiring_estimates_garbled.spice  wire loads that hold a garbled value
* ============================================================================
.subckt pair_wires vss first second
xwfirst   first   vss  cparasitic  c=10f
xwsecond  second  vss  cparasitic  c=2Of
.ends pair_wires
