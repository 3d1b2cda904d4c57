* ============================================================================
* kerint_bias.spice  cascoded bias mirrors from the bench current
* ============================================================================
* Every branch is fed forward from ibias, so the block has no self-biased
* loop and needs no start-up. The NMOS mirrors inside the block are
* cascoded from a stacked diode; vbn comes from a wide-swing (Sooch) diode
* that copies the OTA sink at its own drain voltage.

.subckt kerint_bias vdd vss ibias vbp vbpc vbn vbnc

* ----------------------------------------------------------------------------
* Reference diode, 5 uA
* ----------------------------------------------------------------------------
* nref is the mirror gate, ibias the cascode gate of the internal mirrors
xna1  nref   nref   vss    vss  sg13_hv_nmos  w=4u    l=4u  ng=1
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
* wide for a low Vgs, so the cascoded branches still work at 3.0 V
xna2  ibias  ibias  nref   vss  sg13_hv_nmos  w=20u   l=1u  ng=2
+     as=6.8p  ad=3.8p  ps=35.4u  pd=20.8u

* ----------------------------------------------------------------------------
* vbp, 5 uA
* ----------------------------------------------------------------------------
xnb1  nb     nref   vss    vss  sg13_hv_nmos  w=4u    l=4u  ng=1
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xnb2  vbp    ibias  nb     vss  sg13_hv_nmos  w=20u   l=1u  ng=2
+     as=6.8p  ad=3.8p  ps=35.4u  pd=20.8u
* the unit source, its drain held 0.4 V below vdd as in every cascoded unit
xpb   pb     vbp    vdd    vdd  sg13_hv_pmos  w=4u    l=2u  ng=1
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xpbc  vbp    vbpc   pb     vdd  sg13_hv_pmos  w=10u   l=1u  ng=1
+     as=3.4p  ad=3.4p  ps=20.7u  pd=20.7u

* ----------------------------------------------------------------------------
* vbpc, 5 uA
* ----------------------------------------------------------------------------
xnd1  nd     nref   vss    vss  sg13_hv_nmos  w=4u    l=4u  ng=1
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xnd2  vbpc   ibias  nd     vss  sg13_hv_nmos  w=20u   l=1u  ng=2
+     as=6.8p  ad=3.8p  ps=35.4u  pd=20.8u
* narrow diode, |Vgs| one cascode |Vgs| plus about 0.45 V
xpd   vbpc   vbpc   vdd    vdd  sg13_hv_pmos  w=2.5u  l=4u  ng=1
+     as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u

* ----------------------------------------------------------------------------
* vbnc, 5 uA
* ----------------------------------------------------------------------------
xpc   pc     vbp    vdd    vdd  sg13_hv_pmos  w=4u    l=2u  ng=1
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xpcc  vbnc   vbpc   pc     vdd  sg13_hv_pmos  w=10u   l=1u  ng=1
+     as=3.4p  ad=3.4p  ps=20.7u  pd=20.7u
* narrow diode, Vgs one OTA cascode Vgs plus about 0.27 V
xnc   vbnc   vbnc   vss    vss  sg13_hv_nmos  w=3u    l=4u  ng=1
+     as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u

* ----------------------------------------------------------------------------
* vbn, 5 uA
* ----------------------------------------------------------------------------
xpe   pe     vbp    vdd    vdd  sg13_hv_pmos  w=4u    l=2u  ng=1
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xpec  vbn    vbpc   pe     vdd  sg13_hv_pmos  w=10u   l=1u  ng=1
+     as=3.4p  ad=3.4p  ps=20.7u  pd=20.7u
* OTA cascode at its density (2.1 uA in 27u), so ne sits at the folding node
xnec  vbn    vbnc   ne     vss  sg13_hv_nmos  w=63u   l=4u  ng=7
+     as=13.3p  ad=13.3p  ps=75u  pd=75u
* OTA sink at its density (8.5 uA in 19u)
xne   ne     vbn    vss    vss  sg13_hv_nmos  w=11.4u l=6u  ng=2
+     as=3.88p  ad=2.17p  ps=24.2u  pd=12.2u

.ends kerint_bias
