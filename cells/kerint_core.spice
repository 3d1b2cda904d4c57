* ============================================================================
* kerint_core.spice  OTA, switches and capacitors of the integrator
* ============================================================================
* Drawn in layout/kerint_core.tcl. Its extracted wiring replaces the
* estimated wire loads, so this file carries none.

.subckt kerint_core vdd vss sum ref out sw_b sh_b range_b park_b foldp foldn vbp vbpc vbn vbnc

* ----------------------------------------------------------------------------
* Amplifier, reset switch and range switch
* ----------------------------------------------------------------------------
xota     vdd vss ref sum out foldp foldn vbp vbpc vbn vbnc  kerint_ota
xswitch  sum out ref sw_b sh_b                              kerint_tswitch
xrange   sum out ref plate range_b park_b                   kerint_rangeswitch

* ----------------------------------------------------------------------------
* Capacitors
* ----------------------------------------------------------------------------
* Cf 1.00 pF at typical, 0.90 pF at bcs; sets 1 V for 10 nA over 100 us
xcf   sum  out  cap_cmim  w=25.7u  l=25.7u
* Cc 8.0 pF keeps the reset loop near 75 degrees with 11 pF on sum. The
* kit's generator draws no MIM wider than 30 um, so Cc is eight units of
* the Cf size (8 x 1.00 pF), drawn in one array with Cf.
xcc1  out  vss  cap_cmim  w=25.7u  l=25.7u
xcc2  out  vss  cap_cmim  w=25.7u  l=25.7u
xcc3  out  vss  cap_cmim  w=25.7u  l=25.7u
xcc4  out  vss  cap_cmim  w=25.7u  l=25.7u
xcc5  out  vss  cap_cmim  w=25.7u  l=25.7u
xcc6  out  vss  cap_cmim  w=25.7u  l=25.7u
xcc7  out  vss  cap_cmim  w=25.7u  l=25.7u
xcc8  out  vss  cap_cmim  w=25.7u  l=25.7u
* Crange 9.0 pF, nine units of the Cf size, so that Cf and Crange give
* 1 V for 100 nA over 100 us. plate takes the terminal that Cf puts on sum.
xcr1  plate  out  cap_cmim  w=25.7u  l=25.7u
xcr2  plate  out  cap_cmim  w=25.7u  l=25.7u
xcr3  plate  out  cap_cmim  w=25.7u  l=25.7u
xcr4  plate  out  cap_cmim  w=25.7u  l=25.7u
xcr5  plate  out  cap_cmim  w=25.7u  l=25.7u
xcr6  plate  out  cap_cmim  w=25.7u  l=25.7u
xcr7  plate  out  cap_cmim  w=25.7u  l=25.7u
xcr8  plate  out  cap_cmim  w=25.7u  l=25.7u
xcr9  plate  out  cap_cmim  w=25.7u  l=25.7u

.ends kerint_core
