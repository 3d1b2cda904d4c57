* shifter_delay_rest_low: rest-low shifter in its two uses
* ============================================================================
* shifter_delay_rest_low.sp  delay of the rest-low shifter, shunt and range
* ============================================================================
* The channel uses the cell twice, and the row takes the worse use. As the
* shunt_on shifter, out_b is sh_b on S2 and out (shunt_hv) drives nothing.
* As the range10 shifter, out is park_b on xpark and out_b is range_b on
* xrange. Every switch channel sits at the 1.6 V reset level, and each gate
* net carries 30 fF of top-level wire as cells/kerint.spice estimates.

.param rest = 0
.csparam rest = {rest}

.control
set uses = ( shunt range )
.endc

* ----------------------------------------------------------------------------
* Shunt use
* ----------------------------------------------------------------------------
xrshunt in_src    in_r_shunt 0     rppd  w=0.5u  l=2u
xbshunt in_shunt  in_r_shunt vddd  0     sg13g2_buf_1
xwshunt in_shunt  0          cparasitic  c=20f
xshunt  vdd vddd 0 in_shunt out_shunt out_b_shunt  kerint_lvlshift_rest_low
xs2     ref out_b_shunt ref ref  sg13_hv_pmos  w=1u   l=0.5u  ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
xwsh    out_b_shunt 0            cparasitic  c=30f

* ----------------------------------------------------------------------------
* Range use
* ----------------------------------------------------------------------------
xrrange in_src    in_r_range 0     rppd  w=0.5u  l=2u
xbrange in_range  in_r_range vddd  0     sg13g2_buf_1
xwrange in_range  0          cparasitic  c=20f
xrng    vdd vddd 0 in_range out_range out_b_range  kerint_lvlshift_rest_low
xrange  ref out_b_range ref ref  sg13_hv_pmos  w=10u  l=0.5u  ng=1  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u
xpark   ref out_range   ref ref  sg13_hv_pmos  w=2u   l=0.5u  ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xwrngb  out_b_range 0            cparasitic  c=30f
xwpark  out_range   0            cparasitic  c=30f

.include $ROOT/benches/shifter_delay.inc

.end
