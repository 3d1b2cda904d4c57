* leak: open-input leakage of the summing node over a 1 ms hold
* ============================================================================
* leak.sp  output drift at hold with the input open
* ============================================================================

.param inject   = 0
.param range10  = 0
* Cf, and Crange of nine units in the 10 pF range
.param cf_value = {(1 + 9*range10) * 1p * cap_carea / 1.5f}

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
.include $ROOT/benches/supply_bias.inc

* ----------------------------------------------------------------------------
* Reference, open input and the read-back current
* ----------------------------------------------------------------------------
vref    vref_src  0         1.6
rref    vref_src  ref       1k
cref    ref       0         100p
iinject 0         sum       {inject}

* ----------------------------------------------------------------------------
* Cf at the corner, for the control block
* ----------------------------------------------------------------------------
vcf     cf_level  0         {cf_value}

* ----------------------------------------------------------------------------
* Switch gates: reset, then S1 open at 20 us and S2 closed 200 ns later
* ----------------------------------------------------------------------------
* The level shifters drive the gates, so that the open switches sit at the
* shifters' own high level below vdd.
vvddd   vddd      0         {vddd}
vreset  reset_src 0         pwl(0 {vddd} 20u {vddd} 20.05u 0)
rreset  reset_src reset_on  10k
vshunt  shunt_src 0         pwl(0 0 20.2u 0 20.25u {vddd})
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
* Run
* ----------------------------------------------------------------------------
* abstol and chgtol sit far below a picoampere over a microsecond, so that
* solver residue cannot pass for leakage.
.option reltol=1e-6 abstol=1e-16 chgtol=1e-22 vntol=1e-9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the shifters switch in a few nanoseconds, and at this reltol the solver
* takes steps there that ten digits of time cannot tell apart
set numdgt=15
* a failed operating point must stop the run rather than fall back to a transient
optran 1 1 1 0 10u 0
save v(out) v(cf_level)
let t_start = 50u
let t_stop  = 1.05m

* read-back run, 0.5 pA into sum
alterparam inject = 0.5p
reset
tran 1u 1.06m 0 10u
wrdata leak_inject.txt v(out)
let cf = v(cf_level)[0]
echo "cf $&cf"            > leak_setup.txt
echo "i_inject 0.5e-12"   >> leak_setup.txt
echo "t_start $&t_start"  >> leak_setup.txt
echo "t_stop $&t_stop"    >> leak_setup.txt

* open input
alterparam inject = 0
reset
tran 1u 1.06m 0 10u
wrdata leak_open.txt v(out)
.endc

.end
