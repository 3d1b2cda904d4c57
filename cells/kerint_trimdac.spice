* ============================================================================
* kerint_trimdac.spice  6-bit offset-trim current DAC into the folding nodes
* ============================================================================
* Bit k steers 2^k units to foldp when tk is high and to foldn when low, and
* one fixed unit always goes to foldn. The difference foldp - foldn is then
* (2 code - 64) units, so one code is 2 units and code 32 is zero.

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
* pass at most 400 nA, so minimum width
xp0  foldp  tb0  s0  vdd  sg13_hv_pmos  w=0.5u  l=0.45u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xn0  foldn  t0   s0  vdd  sg13_hv_pmos  w=0.5u  l=0.45u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xp1  foldp  tb1  s1  vdd  sg13_hv_pmos  w=0.5u  l=0.45u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xn1  foldn  t1   s1  vdd  sg13_hv_pmos  w=0.5u  l=0.45u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xp2  foldp  tb2  s2  vdd  sg13_hv_pmos  w=0.5u  l=0.45u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xn2  foldn  t2   s2  vdd  sg13_hv_pmos  w=0.5u  l=0.45u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xp3  foldp  tb3  s3  vdd  sg13_hv_pmos  w=0.5u  l=0.45u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xn3  foldn  t3   s3  vdd  sg13_hv_pmos  w=0.5u  l=0.45u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xp4  foldp  tb4  s4  vdd  sg13_hv_pmos  w=1u    l=0.45u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xn4  foldn  t4   s4  vdd  sg13_hv_pmos  w=1u    l=0.45u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xp5  foldp  tb5  s5  vdd  sg13_hv_pmos  w=1u    l=0.45u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xn5  foldn  t5   s5  vdd  sg13_hv_pmos  w=1u    l=0.45u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ----------------------------------------------------------------------------
* Code inverters
* ----------------------------------------------------------------------------
* static pins, so minimum devices
xip0  tb0  t0  vdd  vdd  sg13_hv_pmos  w=0.5u  l=0.45u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xin0  tb0  t0  vss  vss  sg13_hv_nmos  w=0.5u  l=0.45u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xip1  tb1  t1  vdd  vdd  sg13_hv_pmos  w=0.5u  l=0.45u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xin1  tb1  t1  vss  vss  sg13_hv_nmos  w=0.5u  l=0.45u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xip2  tb2  t2  vdd  vdd  sg13_hv_pmos  w=0.5u  l=0.45u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xin2  tb2  t2  vss  vss  sg13_hv_nmos  w=0.5u  l=0.45u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xip3  tb3  t3  vdd  vdd  sg13_hv_pmos  w=0.5u  l=0.45u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xin3  tb3  t3  vss  vss  sg13_hv_nmos  w=0.5u  l=0.45u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xip4  tb4  t4  vdd  vdd  sg13_hv_pmos  w=0.5u  l=0.45u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xin4  tb4  t4  vss  vss  sg13_hv_nmos  w=0.5u  l=0.45u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xip5  tb5  t5  vdd  vdd  sg13_hv_pmos  w=0.5u  l=0.45u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xin5  tb5  t5  vss  vss  sg13_hv_nmos  w=0.5u  l=0.45u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
xwgate   gate   vss  cparasitic  c=30f
xwfoldp  foldp  vss  cparasitic  c=15f
xwfoldn  foldn  vss  cparasitic  c=15f

.ends kerint_trimdac
