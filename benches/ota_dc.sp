* ota_dc: DC gain of the core OTA in a servo loop
* ============================================================================
* ota_dc.sp  core OTA DC gain over the output swing
* ============================================================================
* The blocks around the core are included as schematics, so that the deck
* serves the channel configuration, where signoff supplies them as listed
* cells, and the drawn core's own configuration, which lists the core alone.
.include $ROOT/cells/kerint_bias.spice
.include $ROOT/cells/kerint_trimdac.spice
.include $ROOT/cells/kerint_follower.spice

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
.include $ROOT/benches/supply_bias.inc

* ----------------------------------------------------------------------------
* Core with S1 open and S2 closed, in the 10 pF range
* ----------------------------------------------------------------------------
* The gates are strapped through resistors and not driven by the level
* shifters, whose latches leave the DC sweep without a unique operating
* point. S1 then sits off at vdd instead of at the shifter's lower high
* level, which changes only its off leakage; the leak bench measures that
* through the shifters. In the 1 pF range plate has no DC path while xpark
* is off in the lower half of the swing, and the sweep lost its operating
* point there, so the range switch joins plate to sum here.
vref    vref_src  0         1.6
rref    vref_src  ref       1k
cref    ref       0         100p
rswb    vdd       sw_b      10k
rshb    sh_b      0         10k
rrangeb range_b   0         10k
rparkb  vdd       park_b    10k
xcore   vdd 0 sum ref out sw_b sh_b range_b park_b foldp foldn vbp vbpc vbn vbnc  kerint_core

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* trim DAC at code 32, follower and the 5 pF ADC input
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
* Servo
* ----------------------------------------------------------------------------
* The servo drives sum so that out follows target. Its output s is 1e4
* times the OTA input difference, so the gain is read from s rather than
* from two 1.6 V nodes that differ by microvolts.
vtarget target    0         1.1
eservo  s         0         out  target  1e4
esum    sum_src   ref       s    0       1e-4
rsum    sum_src   sum       1k

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(out) v(s) v(target)
dc vtarget 0.4 1.7 5m

* A railed or unbiased OTA leaves out away from target, and would read as a
* huge gain over an empty range, so end the run without figures instead.
let wide    = (v(out) ge 0.44) and (v(out) le 1.6)
let track   = vecmax(abs(v(out) - v(target))*wide)
let points  = mean(wide)*length(wide)
if track > 5m or points < 220
  echo "ota_dc: out does not follow the servo over 0.44 to 1.6 V"
  quit 1
end

* a gain of the wrong sign reads as -1000 dB
let vin     = -1e-4*v(s)
let gain    = deriv(v(out))/deriv(vin)
let gain_db = db(abs(gain) + 1e-30)*(gain gt 0) - 1000*(gain le 0)
let core    = (v(out) ge 0.6) and (v(out) le 1.6)
let gain_min_db  = vecmin(gain_db + 1000*(1 - core))
let gain_wide_db = vecmin(gain_db + 1000*(1 - wide))

* bottom of the range with 70 dB that reaches up to 1.1 V
let short   = (gain_db lt 70) and (v(out) le 1.1)
let floor   = vecmax(v(out)*short)
let out_low_v = vecmin(v(out) + 10*(v(out) le floor))

* input difference that holds the output at the 1.6 V reset level
let reset   = abs(v(out) - 1.6) lt 2.5m
let offset_mv = 1e3*mean(vin*reset)/mean(reset)

echo "gain_min_db = $&gain_min_db"
echo "gain_wide_db = $&gain_wide_db"
echo "out_low_v = $&out_low_v"
echo "offset_mv = $&offset_mv"
.endc

.end
