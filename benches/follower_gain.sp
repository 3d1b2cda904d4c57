* follower_gain: small-signal gain of the follower over the OTA swing
* ============================================================================
* follower_gain.sp  follower gain into the ADC load, vbp from the bias
* ============================================================================
.include $ROOT/cells/kerint_bias.spice
.include $ROOT/cells/kerint_follower.spice

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
.include $ROOT/benches/supply_bias.inc

* ----------------------------------------------------------------------------
* Follower between the OTA output and the ADC
* ----------------------------------------------------------------------------
vin     in_src    0         dc 1.0  ac 1
rin     in_src    in        1k
xfollow vdd 0 in aout vbp                                              kerint_follower
xadc    aout      0         cap_cmim  w=57.7u  l=57.7u

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
* The gain is taken as deriv(aout)/deriv(in) along a DC sweep of the input
* over the OTA's swing, and at three points by AC, which must agree.
.control
set num_threads=1
save v(in) v(aout)
dc vin 0.40 1.64 5m
let span   = (v(in) ge 0.44) and (v(in) le 1.6)
let points = mean(span)*length(span)
let gain   = deriv(v(aout))/deriv(v(in))
let follower_gain     = vecmin(gain + 10*(1 - span))
let follower_gain_max = vecmax(gain*span)
let aout_low_v  = vecmin(v(aout) + 10*(1 - span))
let aout_high_v = vecmax(v(aout)*span)
set sweep_points = $&points
set gain_dc = $&follower_gain
echo "follower_gain_max = $&follower_gain_max"
echo "aout_low_v = $&aout_low_v"
echo "aout_high_v = $&aout_high_v"

* AC gain at 10 kHz at both ends and in the middle of the swing
set gains_ac = ""
foreach level 0.44 1.0 1.6
  alter vin dc = $level
  op
  let dc_out = v(aout)
  ac lin 1 10k 10k
  let gain_ac = mag(v(aout)/v(in))
  set gains_ac = "$gains_ac $&gain_ac"
end
compose ac_gains values $gains_ac
let gain_ac_min = vecmin(ac_gains)
echo "follower_gain_ac_min = $&gain_ac_min"

* A sweep that stopped short, or AC points that disagree with the sweep,
* read as a gain of zero.
let follower_gain = $gain_dc
if ($sweep_points lt 232) or (length(ac_gains) ne 3) or (abs(gain_ac_min - follower_gain) gt 0.01)
  echo "follower_gain: the sweep stopped short or the AC points disagree"
  let follower_gain = 0
end
echo "follower_gain = $&follower_gain"
.endc

.end
