* ============================================================================
* kerint_tswitch.spice  reset T-switch around the feedback capacitor
* ============================================================================
* Drawn in layout/kerint_core.tcl. Its extracted wiring replaces the
* estimated wire loads, so this file carries none.
* S1a and S1b close together when sw_b is low. While they are open, S2
* holds mid at ref, so the S1a junction on sum sits at the OTA offset.
* The n-well of all three devices is mid for the same reason.

.subckt kerint_tswitch sum out ref sw_b sh_b

* ----------------------------------------------------------------------------
* Series switches
* ----------------------------------------------------------------------------
* L at the rated 0.5u, so the oxide may see 3.3 V
xs1a  sum  sw_b  mid  mid  sg13_hv_pmos  w=3u    l=0.5u   ng=1
+     as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xs1b  out  sw_b  mid  mid  sg13_hv_pmos  w=3u    l=0.5u   ng=1
+     as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u

* ----------------------------------------------------------------------------
* Shunt to ref
* ----------------------------------------------------------------------------
* only holds mid against junction leakage, so small for low injection
xs2   ref  sh_b  mid  mid  sg13_hv_pmos  w=1u    l=0.5u   ng=1
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

.ends kerint_tswitch
