* ============================================================================
* kerint_follower.spice  PMOS source follower into the ADC load
* ============================================================================
* The follower sits in its own n-well tied to out, so its gain has no
* body effect and aout = in + |Vgs| over the whole swing.

.subckt kerint_follower vdd vss in out vbp

* ----------------------------------------------------------------------------
* Current source
* ----------------------------------------------------------------------------
* four units of the shared bias, 20 uA; no cascode to keep 0.4 V headroom
xsrc   out  vbp  vdd  vdd  sg13_hv_pmos  w=16u  l=2u    ng=4
+      as=4.24p  ad=3.04p  ps=26.12u  pd=17.52u

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------
* wide and short for gm, so the gain stays near 0.98
xfol   vss  in   out  out  sg13_hv_pmos  w=20u  l=0.5u  ng=4
+      as=5.30p  ad=3.80p  ps=32.12u  pd=21.52u

.ends kerint_follower
