* integrate_loop: loop gain of the channel in the integrate state
* ============================================================================
* integrate_loop.sp  integrate-state phase margin from H = V(sum)/V(ref)
* ============================================================================
* S1 is open and S2 closed, so the loop closes through Cf, and through the
* range switch and Crange in the 10 pF range, against the sensor and the
* summing-node capacitance. Its feedback factor is largest at 10 pF.

.param range10 = 0

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
.include $ROOT/benches/supply_bias.inc

* ----------------------------------------------------------------------------
* Reference with AC and sensor
* ----------------------------------------------------------------------------
vref    vref_src  0         dc 1.6  ac 1
rref    vref_src  ref       1k
cref    ref       0         100p
vsens   sens_ret  0         1.6
rsens   sum       sens_ret  1g
csens   sum       sens_ret  10p

* ----------------------------------------------------------------------------
* Switch gates, integrate state
* ----------------------------------------------------------------------------
vvddd   vddd      0         {vddd}
rreset  reset_on  0         10k
vshunt  shunt_src 0         {vddd}
rshunt  shunt_src shunt_on  10k
vrange  range_src 0         {range10*vddd}
rrange  range_src range10   10k
xshreset vdd vddd 0 reset_on reset_hv sw_b                             kerint_lvlshift_rest_high
xshshunt vdd vddd 0 shunt_on shunt_hv sh_b                             kerint_lvlshift_rest_low
xshrange vdd vddd 0 range10 park_b range_b                             kerint_lvlshift_rest_low

* ----------------------------------------------------------------------------
* Core, trim code 32, follower and ADC load
* ----------------------------------------------------------------------------
xcore   vdd 0 sum ref out sw_b sh_b range_b park_b foldp foldn vbp vbpc vbn vbnc  kerint_core
vtlow   tlow      0         0
rt0     tlow      t0        10k
rt1     tlow      t1        10k
rt2     tlow      t2        10k
rt3     tlow      t3        10k
rt4     tlow      t4        10k
rt5     vdd       t5        10k
xtrim   vdd 0 t0 t1 t2 t3 t4 t5 foldp foldn vbp vbpc                   kerint_trimdac
xfollow vdd 0 out aout vbp                                             kerint_follower
xadc    aout      0         cap_cmim  w=57.7u  l=57.7u

* estimated top-level wiring of the channel
.include $ROOT/cells/kerint_wires.spice
xwires  0 ref sum out aout vbp vbpc vbn vbnc foldp foldn sw_b sh_b range_b park_b  kerint_wires

* ----------------------------------------------------------------------------
* DC path across the feedback capacitors
* ----------------------------------------------------------------------------
* The integrator has no DC feedback. A 10 TH inductor gives the reset
* operating point and is open above 1 Hz, far below the crossover.
lpath   sum       out       1e13

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a failed operating point must stop the run rather than fall back to a transient
optran 1 1 1 0 10u 0
save v(sum) v(ref)
ac dec 50 1 1g
let h = v(sum) / v(ref)
wrdata loop_h.txt h
.endc

.end
