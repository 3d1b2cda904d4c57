* startup: power-up of the channel into reset
* ============================================================================
* startup.sp  settling of the reset level after a 10 us supply ramp
* ============================================================================

.include $ROOT/cells/kerint.spice
.include $ROOT/cells/kerint_wires.spice

.param ramp_start = 1u
.param ramp_time  = 10u
.param vddd_delay = 0

* ----------------------------------------------------------------------------
* Supplies, vddd optionally late
* ----------------------------------------------------------------------------
vvdd    vdd_src   0         pwl(0 0 {ramp_start} 0 {ramp_start + ramp_time} {vdd})
rvdd    vdd_src   vdd       1
cvdd    vdd       0         10n
vvddd   vddd_src  0         pwl(0 0 {ramp_start + vddd_delay} 0 {ramp_start + vddd_delay + ramp_time} {vddd})
rvddd   vddd_src  vddd      1
cvddd   vddd      0         10n

* ----------------------------------------------------------------------------
* Reference, bias and sensor, rising with vdd
* ----------------------------------------------------------------------------
vref    vref_src  0         pwl(0 0 {ramp_start} 0 {ramp_start + ramp_time} 1.6)
rref    vref_src  vref      1k
cref    vref      0         100p
ibias   vdd       ibias     pwl(0 0 {ramp_start} 0 {ramp_start + ramp_time} 5u)
rbias   vdd       ibias     100meg
vsens   sens_ret  0         pwl(0 0 {ramp_start} 0 {ramp_start + ramp_time} 1.6)
rsens   iin       sens_ret  1g
csens   iin       sens_ret  10p

* ----------------------------------------------------------------------------
* Sequencer at rest: reset_on follows vddd, shunt_on and range10 low
* ----------------------------------------------------------------------------
eron    ron_src   0         vddd      0         1
rron    ron_src   reset_on  10k
rshunt  shunt_on  0         10k
rrange  range10   0         10k

* ----------------------------------------------------------------------------
* Trim code 32
* ----------------------------------------------------------------------------
rt0     0         t0        10k
rt1     0         t1        10k
rt2     0         t2        10k
rt3     0         t3        10k
rt4     0         t4        10k
rt5     vdd       t5        10k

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
* a failed operating point must stop the run rather than fall back to a transient
optran 1 1 1 0 10u 0
save v(xdut.out) v(xdut.sw_b) v(xdut.sh_b) v(xdut.range_b) v(xdut.park_b) v(vdd)

* vdd and vddd together; the step is held to 10 ns because with 50 ns the
* solver stalls at slow_cold while the folding nodes come down
tran 10n 60u 0 10n
wrdata startup_together.txt v(xdut.out) v(xdut.sw_b) v(xdut.sh_b) v(xdut.range_b) v(xdut.park_b)
let supply = v(vdd)[length(v(vdd)) - 1]
echo "ramp_start 1e-6"    > startup_setup.txt
echo "ramp_time 10e-6"    >> startup_setup.txt
echo "vddd_delay 50e-6"   >> startup_setup.txt
echo "vdd $&supply"       >> startup_setup.txt

* vddd 50 us late
alterparam vddd_delay = 50u
reset
tran 10n 120u 0 10n
wrdata startup_late.txt v(xdut.out) v(xdut.sw_b) v(xdut.sh_b) v(xdut.range_b) v(xdut.park_b)
.endc

.end
