* noise: output noise at hold from a reset-state and an integrate-state .noise
* ============================================================================
* noise.sp  reset-state q0/Cf and integrate-state output noise
* ============================================================================
* Bench resistors carry noisy=0, the sensor's too, so only the channel's own
* devices make noise. The kit's poly resistors do make thermal noise in
* .noise; the cells use none.

.param range10 = 0

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vvdd    vdd_src   0         {vdd}
rvdd    vdd_src   vdd       1         noisy=0
cvdd    vdd       0         10n
ibias   vdd       ibias     5u
rbias   vdd       ibias     100meg    noisy=0
xbias   vdd 0 ibias vbp vbpc vbn vbnc                                  kerint_bias

* ----------------------------------------------------------------------------
* Reference and sensor
* ----------------------------------------------------------------------------
vref    vref_src  0         dc 1.6  ac 1
rref    vref_src  ref       1k        noisy=0
cref    ref       0         100p
vsens   sens_ret  0         1.6
rsens   sum       sens_ret  1g        noisy=0
csens   sum       sens_ret  10p

* ----------------------------------------------------------------------------
* Switch gates, reset state as netlisted
* ----------------------------------------------------------------------------
* The level shifters drive the gates, so that the open switches sit at the
* shifters' own high level below vdd, with the noise of the shifters.
vvddd   vddd      0         {vddd}
vreset  reset_src 0         {vddd}
rreset  reset_src reset_on  10k       noisy=0
vshunt  shunt_src 0         0
rshunt  shunt_src shunt_on  10k       noisy=0
vrange  range_src 0         {range10*vddd}
rrange  range_src range10   10k       noisy=0
xshreset vdd vddd 0 reset_on reset_hv sw_b                             kerint_lvlshift_rest_high
xshshunt vdd vddd 0 shunt_on shunt_hv sh_b                             kerint_lvlshift_rest_low
xshrange vdd vddd 0 range10 park_b range_b                             kerint_lvlshift_rest_low

* ----------------------------------------------------------------------------
* Core, trim code 32, follower and ADC load
* ----------------------------------------------------------------------------
xcore   vdd 0 sum ref out sw_b sh_b range_b park_b foldp foldn vbp vbpc vbn vbnc  kerint_core
vtlow   tlow      0         0
rt0     tlow      t0        10k       noisy=0
rt1     tlow      t1        10k       noisy=0
rt2     tlow      t2        10k       noisy=0
rt3     tlow      t3        10k       noisy=0
rt4     tlow      t4        10k       noisy=0
rt5     vdd       t5        10k       noisy=0
xtrim   vdd 0 t0 t1 t2 t3 t4 t5 foldp foldn vbp vbpc                   kerint_trimdac
xfollow vdd 0 out aout vbp                                             kerint_follower
xadc    aout      0         cap_cmim  w=57.7u  l=57.7u

* estimated top-level wiring of the channel
.include $ROOT/cells/kerint_wires.spice
xwires  0 ref sum out aout vbp vbpc vbn vbnc foldp foldn sw_b sh_b range_b park_b  kerint_wires

* ----------------------------------------------------------------------------
* DC path across Cf
* ----------------------------------------------------------------------------
* A noiseless 10 TH inductor shorts Cf at DC, so the integrate state has the
* reset operating point, and is open above 1 Hz (Cf corner near 0.05 Hz).
lpath   sum       out       1e13

* ----------------------------------------------------------------------------
* Probe of q0/Cf
* ----------------------------------------------------------------------------
* v(probe) = G v(sum) - v(out), with G = (Cs + Cf)/Cf set from an AC run
egain   probe     mid_probe sum       0         12
eout    mid_probe 0         out       0         -1

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a failed operating point must stop the run rather than fall back to a transient
optran 1 1 1 0 10u 0

* reset state
op
let out_reset = v(out)
set logic = "$&v(vddd)"
echo "out_reset $&out_reset" > noise_op.txt

* integrate state, S1 open and S2 closed
alter vreset dc = 0
alter vshunt dc = $logic
op
let out_integrate = v(out)
echo "out_integrate $&out_integrate" >> noise_op.txt

* G from charge conservation on sum, at 1 kHz where Cf alone matters
ac lin 1 1k 1k
let gain = real(v(out) / v(sum))
set noise_gain = "$&gain"
echo "noise_gain $noise_gain" >> noise_op.txt

* the spectrum is the plot before the integrated totals
noise v(aout) vref dec 40 1 10g
setplot previous
wrdata noise_integrate.txt onoise_spectrum

* reset state
alter vreset dc = $logic
alter vshunt dc = 0
alter egain gain = $noise_gain
noise v(probe) vref dec 40 1 10g
setplot previous
wrdata noise_reset.txt onoise_spectrum
.endc

.end
