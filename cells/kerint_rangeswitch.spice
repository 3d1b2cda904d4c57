* ============================================================================
* kerint_rangeswitch.spice  range and park switches of Crange
* ============================================================================
* Drawn in layout/kerint_core.tcl. Its extracted wiring replaces the
* estimated wire loads, so this file carries none.
* In the 10 pF range xrange joins the plate of Crange to sum and xpark is
* open. In the 1 pF range xpark shorts the plate to out, so Crange has both
* plates on out and only loads the output. Both devices share one n-well on
* ref, not on plate: in the 10 pF range plate is the summing node, and a
* well there would put the well-to-substrate diode, reverse-biased by about
* 1.6 V, onto sum, which no MOS model card or extraction shows. Every
* junction that reaches sum then sits at the OTA offset in both ranges.
* The gates are static and swing from vss to the shifter rail.

.subckt kerint_rangeswitch sum out ref plate range_b park_b

* ----------------------------------------------------------------------------
* Range switch
* ----------------------------------------------------------------------------
* About 1.5 kOhm at slow with sum at 1.6 V, so the zero it makes with
* 9 pF lies near 12 MHz, well above the 10 pF loop's crossover
xrange  sum    range_b  plate  ref  sg13_hv_pmos  w=10u   l=0.5u   ng=1
+       as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u

* ----------------------------------------------------------------------------
* Park switch
* ----------------------------------------------------------------------------
* holds plate at out in reset; in the lower half of the swing it turns off
* and plate follows out through Crange, whose charge stays zero
xpark   out    park_b   plate  ref  sg13_hv_pmos  w=2u    l=0.5u   ng=1
+       as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u

.ends kerint_rangeswitch
