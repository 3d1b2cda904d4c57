* ============================================================================
* kerint_trimdac.spice  6-bit offset-trim current DAC into the folding nodes
* ============================================================================
* Bit k steers 2^k units to foldp when tk is high and to foldn when low, and
* one fixed unit always goes to foldn. The difference foldp - foldn is then
* (2 code - 64) units, so one code is 2 units and code 32 is zero. The trim
* pins sit at vdd or vss, and no gate oxide sees more than 3.3 V at 3.6 V.

.subckt kerint_trimdac vdd vss t0 t1 t2 t3 t4 t5 foldp foldn vbp vbpc

* ----------------------------------------------------------------------------
* Unit reference
* ----------------------------------------------------------------------------
* 1 uA from the shared bias, turned round by an NMOS mirror into a PMOS
* diode of 80 units, so one unit is 12.5 nA (2 units = 0.25 mV x 100 uS)
xref    ref_s  vbp    vdd    vdd    sg13_hv_pmos  w=0.8u  l=2u    ng=1
+       as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u
xrefc   ref_n  vbpc   ref_s  vdd    sg13_hv_pmos  w=0.8u  l=1u    ng=1
+       as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u
xnd     ref_n  ref_n  vss    vss    sg13_hv_nmos  w=2u    l=4u    ng=1
+       as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xnm     gate   ref_n  vss    vss    sg13_hv_nmos  w=2u    l=4u    ng=1
+       as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* 80 fingers of the unit device
xdiode  gate   gate   vdd    vdd    sg13_hv_pmos  w=80u   l=16u   ng=80
+       as=15.5p  ad=15.2p  ps=113u  pd=110.4u

* ----------------------------------------------------------------------------
* Binary sources
* ----------------------------------------------------------------------------
* unit 1u/16u, large for matching at 12.5 nA (DNL below 0.5 LSB)
xu0     s0     gate   vdd    vdd    sg13_hv_pmos  w=1u    l=16u   ng=1
+       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xu1     s1     gate   vdd    vdd    sg13_hv_pmos  w=2u    l=16u   ng=2
+       as=0.68p  ad=0.38p  ps=5.36u  pd=2.76u
xu2     s2     gate   vdd    vdd    sg13_hv_pmos  w=4u    l=16u   ng=4
+       as=1.06p  ad=0.76p  ps=8.12u  pd=5.52u
xu3     s3     gate   vdd    vdd    sg13_hv_pmos  w=8u    l=16u   ng=8
+       as=1.82p  ad=1.52p  ps=13.64u  pd=11.04u
xu4     s4     gate   vdd    vdd    sg13_hv_pmos  w=16u   l=16u   ng=16
+       as=3.34p  ad=3.04p  ps=24.68u  pd=22.08u
xu5     s5     gate   vdd    vdd    sg13_hv_pmos  w=32u   l=16u   ng=32
+       as=6.38p  ad=6.08p  ps=46.76u  pd=44.16u
xfix    foldn  gate   vdd    vdd    sg13_hv_pmos  w=1u    l=16u   ng=1
+       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ----------------------------------------------------------------------------
* Steering pairs
* ----------------------------------------------------------------------------
* Each pair compares its pin with vbpc, so the trim pins drive no inverter.
* A pin at vdd turns its device off and the vbpc device steers the bit into
* foldp, a pin at vss steers it into foldn. The sources sit 0.5 to 0.6 V
* below vdd in the first case and near 1.9 V in the second, where the vbpc
* device then passes less than a millionth of the bit at every corner.
* pass at most 400 nA, so minimum width at the rated length
xr0  foldp  vbpc  s0  vdd  sg13_hv_pmos  w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xt0  c0     t0    s0  vdd  sg13_hv_pmos  w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xr1  foldp  vbpc  s1  vdd  sg13_hv_pmos  w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xt1  c1     t1    s1  vdd  sg13_hv_pmos  w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xr2  foldp  vbpc  s2  vdd  sg13_hv_pmos  w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xt2  c2     t2    s2  vdd  sg13_hv_pmos  w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xr3  foldp  vbpc  s3  vdd  sg13_hv_pmos  w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xt3  c3     t3    s3  vdd  sg13_hv_pmos  w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xr4  foldp  vbpc  s4  vdd  sg13_hv_pmos  w=1u    l=0.5u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xt4  c4     t4    s4  vdd  sg13_hv_pmos  w=1u    l=0.5u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xr5  foldp  vbpc  s5  vdd  sg13_hv_pmos  w=1u    l=0.5u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xt5  c5     t5    s5  vdd  sg13_hv_pmos  w=1u    l=0.5u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ----------------------------------------------------------------------------
* Pin-side protection
* ----------------------------------------------------------------------------
* foldn falls to about 0.05 V while the OTA output rails after an over-range,
* which would put the whole of a vdd pin on the gate-drain oxide of an off
* pin device. Each pin device therefore reaches foldn through a PMOS with its
* gate on ref_n, about 0.8 V, so that its drain stays above 1.5 V.
* same size as the pin device it guards
xg0  foldn  ref_n  c0  vdd  sg13_hv_pmos  w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xg1  foldn  ref_n  c1  vdd  sg13_hv_pmos  w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xg2  foldn  ref_n  c2  vdd  sg13_hv_pmos  w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xg3  foldn  ref_n  c3  vdd  sg13_hv_pmos  w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xg4  foldn  ref_n  c4  vdd  sg13_hv_pmos  w=1u    l=0.5u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xg5  foldn  ref_n  c5  vdd  sg13_hv_pmos  w=1u    l=0.5u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

.ends kerint_trimdac
