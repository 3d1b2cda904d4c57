* reset_loop: closed-loop response of the channel in reset
* ============================================================================
* reset_loop.sp  loop phase margin in reset from H = V(sum)/V(ref)
* ============================================================================

.include $ROOT/cells/kerint.spice
.include $ROOT/cells/kerint_wires.spice

.param range10 = 0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvdd    vdd_src   0         {vdd}
rvdd    vdd_src   vdd       1
cvdd    vdd       0         10n
vvddd   vddd_src  0         {vddd}
rvddd   vddd_src  vddd      1
cvddd   vddd      0         10n

* ----------------------------------------------------------------------------
* Reference with AC and bias
* ----------------------------------------------------------------------------
vref    vref_src  0         dc 1.6  ac 1
rref    vref_src  vref      1k
cref    vref      0         100p
ibias   vdd       ibias     5u
rbias   vdd       ibias     100meg

* ----------------------------------------------------------------------------
* Sensor on its own 1.6 V
* ----------------------------------------------------------------------------
vsens   sens_ret  0         1.6
rsens   iin       sens_ret  1g
csens   iin       sens_ret  10p

* ----------------------------------------------------------------------------
* Reset state, range and trim code 32
* ----------------------------------------------------------------------------
vron    ron_src   0         {vddd}
rron    ron_src   reset_on  10k
rshunt  shunt_on  0         10k
vrange  range_src 0         {range10*vddd}
rrange  range_src range10   10k
vtlow   tlow      0         0
vthigh  thigh     0         {vdd}
rt0     tlow      t0        10k
rt1     tlow      t1        10k
rt2     tlow      t2        10k
rt3     tlow      t3        10k
rt4     tlow      t4        10k
rt5     thigh     t5        10k

* ----------------------------------------------------------------------------
* Channel and ADC load
* ----------------------------------------------------------------------------
xdut    vdd vddd 0 iin vref ibias t0 t1 t2 t3 t4 t5 range10 reset_on shunt_on aout  kerint
xadc    aout      0         cap_cmim  w=57.7u  l=57.7u

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(iin) v(vref)
ac dec 50 1 1g
let h = v(iin) / v(vref)
wrdata loop_h.txt h
.endc

.end
