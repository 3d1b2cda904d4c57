* shifter_delay_rest_high: rest-high shifter into the reset switch gates
* ============================================================================
* shifter_delay_rest_high.sp  delay of the rest-high shifter into S1a, S1b
* ============================================================================
* The channel's reset_on shifter. out_b is sw_b, the gates of S1a and S1b
* with their channels at the 1.6 V reset level and 30 fF of top-level wire
* as cells/kerint.spice estimates. out (reset_hv) drives nothing.

.param rest = 1
.csparam rest = {rest}

.control
set uses = ( reset )
.endc

* ----------------------------------------------------------------------------
* Shifter and its loads
* ----------------------------------------------------------------------------
xrreset in_src    in_r_reset 0     rppd  w=0.5u  l=2u
xbreset in_reset  in_r_reset vddd  0     sg13g2_buf_1
xwreset in_reset  0          cparasitic  c=20f
xdut    vdd vddd 0 in_reset out_reset out_b_reset  kerint_lvlshift_rest_high
xs1a    ref out_b_reset ref ref  sg13_hv_pmos  w=3u  l=0.5u  ng=1  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xs1b    ref out_b_reset ref ref  sg13_hv_pmos  w=3u  l=0.5u  ng=1  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xwsw    out_b_reset 0            cparasitic  c=30f

.include $ROOT/benches/shifter_delay.inc

.end
