* ============================================================================
* kerint_ota.spice  folded-cascode OTA with PMOS input pair
* ============================================================================
* Drawn in layout/kerint_core.tcl. Its extracted wiring replaces the
* estimated wire loads, so this file carries none.
* out rises with inp. The foldp side feeds the diode of the PMOS mirror,
* so a current pushed into foldp moves the output down and one pushed into
* foldn moves it up. The NMOS sinks also carry the 400 nA that the trim
* DAC pushes into each folding node at mid code.

.subckt kerint_ota vdd vss inp inn out foldp foldn vbp vbpc vbn vbnc

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
* 2.4 shared units, 12 uA; single device for headroom at slow_cold
xtail  tail   vbp    vdd    vdd   sg13_hv_pmos  w=9.6u  l=2u    ng=1
+      as=3.26p  ad=3.26p  ps=19.9u  pd=19.9u

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* gm/ID 18 at 6 uA, L 1.5u for offset and flicker, own n-well on tail
xinp   foldp  inp    tail   tail  sg13_hv_pmos  w=140u  l=1.5u  ng=14
+      as=29.6p  ad=26.6p  ps=166u  pd=145u
xinn   foldn  inn    tail   tail  sg13_hv_pmos  w=140u  l=1.5u  ng=14
+      as=29.6p  ad=26.6p  ps=166u  pd=145u

* ----------------------------------------------------------------------------
* NMOS sinks and cascodes
* ----------------------------------------------------------------------------
* sinks gm/ID 7.5 at 8.5 uA (pair 6, branch 2.1, trim 0.4), VDSAT 0.23 V,
* L 6u for flicker
xsinkp foldp  vbn    vss    vss   sg13_hv_nmos  w=19u   l=6u    ng=2
+      as=6.46p  ad=3.61p  ps=39.4u  pd=19.8u
xsinkn foldn  vbn    vss    vss   sg13_hv_nmos  w=19u   l=6u    ng=2
+      as=6.46p  ad=3.61p  ps=39.4u  pd=19.8u
* cascodes gm/ID 16 at 2.1 uA, VDSAT 0.13 V, L 4u for gain at low output
xcasnp mirror vbnc   foldp  vss   sg13_hv_nmos  w=27u   l=4u    ng=3
+      as=6.48p  ad=6.48p  ps=37.4u  pd=37.4u
xcasnn out    vbnc   foldn  vss   sg13_hv_nmos  w=27u   l=4u    ng=3
+      as=6.48p  ad=6.48p  ps=37.4u  pd=37.4u

* ----------------------------------------------------------------------------
* PMOS mirror
* ----------------------------------------------------------------------------
* low-voltage cascode mirror, diode on the foldp side through its cascode
* top gm/ID 4.5 at 2.1 uA, L 4u, low gm for noise
xtopp  topp   mirror vdd    vdd   sg13_hv_pmos  w=3.2u  l=4u    ng=1
+      as=1.09p  ad=1.09p  ps=7.08u  pd=7.08u
xtopn  topn   mirror vdd    vdd   sg13_hv_pmos  w=3.2u  l=4u    ng=1
+      as=1.09p  ad=1.09p  ps=7.08u  pd=7.08u
* cascodes gm/ID 9.5 at 2.1 uA, L 1u, the bias cascode density (5 uA in
* 10u) so that vbpc holds the tops 0.4 V below vdd
xcaspp mirror vbpc   topp   vdd   sg13_hv_pmos  w=4u    l=1u    ng=1
+      as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xcaspn out    vbpc   topn   vdd   sg13_hv_pmos  w=4u    l=1u    ng=1
+      as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

.ends kerint_ota
