* ============================================================================
* kerint.spice  switched-integrator channel top
* ============================================================================

.subckt kerint vdd vddd vss iin vref ibias t0 t1 t2 t3 t4 t5 range10 reset_on shunt_on aout

* ----------------------------------------------------------------------------
* Bias and integrator
* ----------------------------------------------------------------------------
xbias    vdd vss ibias vbp vbpc vbn vbnc                                      kerint_bias
xcore    vdd vss iin vref out sw_b sh_b range_b park_b foldp foldn vbp vbpc vbn vbnc  kerint_core
xtrim    vdd vss t0 t1 t2 t3 t4 t5 foldp foldn vbp vbpc                       kerint_trimdac
xfollow  vdd vss out aout vbp                                                 kerint_follower

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
* Every shifter rests while vddd is absent: the reset_on shifter powers up
* with out high (S1 closed), the shunt_on one with out low (S2 open) and the
* range10 one with out low (Crange parked, the 1 pF range).
xshreset vdd vddd vss reset_on reset_hv sw_b                                 kerint_lvlshift_rest_high
xshshunt vdd vddd vss shunt_on shunt_hv sh_b                                 kerint_lvlshift_rest_low
xshrange vdd vddd vss range10  park_b   range_b                              kerint_lvlshift_rest_low

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* estimated top-level wiring, one subcircuit shared with the benches
xwires   vss vref iin out aout vbp vbpc vbn vbnc foldp foldn sw_b sh_b range_b park_b  kerint_wires

.ends kerint
