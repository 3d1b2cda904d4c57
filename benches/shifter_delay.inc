* ============================================================================
* shifter_delay.inc  supplies, input edges and delay measures of a shifter
* ============================================================================
* Included by shifter_delay_rest_high.sp and shifter_delay_rest_low.sp. The
* including deck sets the parameter rest (1 when out rests high, 0 when low),
* the control list uses, and for each use the nodes in_USE, out_USE and
* out_b_USE: the shifter's input from its buffer and its two outputs.
*
* vdd ramps while vddd is absent, so the latch starts from its rest state,
* which is read at t_rest. vddd then comes up with the input at the level
* that the sequencer gives in its rest phase (reset_on high, shunt_on and
* range10 low), and four input edges follow, 1 us apart. The delay runs from
* the in pin at vddd/2 to each output at half its swing, taken as the mean of
* out and out_b just before the edge, when one sits at vss and the other at
* the shifter's rail.

* Kit cells of the drive
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param vdd_start  = 1u
.param vdd_ramp   = 10u
.param t_rest     = 14u
.param vddd_start = 15u
.param vddd_ramp  = 2u
.param t_edge     = 20u
.param spacing    = 1u
.param slew       = 2n
.csparam t_rest   = {t_rest}
.csparam t_edge   = {t_edge}
.csparam spacing  = {spacing}
.csparam edges    = 4

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvdd    vdd_src   0        pwl(0 0 {vdd_start} 0 {vdd_start + vdd_ramp} {vdd})
rvdd    vdd_src   vdd      1
cvdd    vdd       0        10n
vvddd   vddd_src  0        pwl(0 0 {vddd_start} 0 {vddd_start + vddd_ramp} {vddd})
rvddd   vddd_src  vddd     1
cvddd   vddd      0        10n

* ----------------------------------------------------------------------------
* Reset level under the switch channels
* ----------------------------------------------------------------------------
vref    vref_src  0        1.6
rref    vref_src  ref      1k
cref    ref       0        100p

* ----------------------------------------------------------------------------
* Sequencer pin
* ----------------------------------------------------------------------------
* At the rest level while vddd rises, then four edges; each use takes it
* through its own 1 kOhm and sg13g2_buf_1 on vddd.
.param level_rest = {rest*vddd}
.param level_edge = {(1 - rest)*vddd}
vin     in_src    0        pwl(0 0 {vddd_start} 0 {vddd_start + vddd_ramp} {level_rest}
+ {t_edge}             {level_rest} {t_edge + slew}             {level_edge}
+ {t_edge + spacing}   {level_edge} {t_edge + spacing + slew}   {level_rest}
+ {t_edge + 2*spacing} {level_rest} {t_edge + 2*spacing + slew} {level_edge}
+ {t_edge + 3*spacing} {level_edge} {t_edge + 3*spacing + slew} {level_rest})

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.tran 1n {t_edge + 4*spacing} 0 10n

.control
set num_threads=1
foreach use $uses
  save v(in_$use) v(out_$use) v(out_b_$use)
end
save v(vdd) v(vddd)
run
rusage time

* A failed meas keeps the value it had, so each starts from an impossible
* one and is checked.
let failed = 0
let t_none = -1
let v_none = -1e3

let vddd_level = v_none
meas tran vddd_level find v(vddd) at=t_edge
let half = vddd_level/2
if vddd_level lt 0.5
  echo "shifter_delay: vddd is not up at the first edge"
  let failed = failed + 1
end

let worst = t_none
foreach use $uses
  * ------------------------------------------------------------------------
  * Rest state before vddd, unjudged
  * ------------------------------------------------------------------------
  let rest_out   = v_none
  let rest_out_b = v_none
  meas tran rest_out   find v(out_$use)   at=t_rest
  meas tran rest_out_b find v(out_b_$use) at=t_rest
  if rest_out lt -1 or rest_out_b lt -1
    echo "shifter_delay: no rest level of $use"
    let failed = failed + 1
  end
  * positive when the cell rests as it should
  let rest_margin = (rest_out - rest_out_b)*(2*rest - 1)
  echo "rest_margin_v_$use = $&rest_margin"

  * ------------------------------------------------------------------------
  * Edges
  * ------------------------------------------------------------------------
  let out_rise   = 0
  let out_fall   = 0
  let out_b_rise = 0
  let out_b_fall = 0
  let edge = 0
  while edge lt edges
    let t_start = t_edge + edge*spacing
    let t_end   = t_start + 0.9*spacing
    let out_before   = v_none
    let out_b_before = v_none
    let out_after    = v_none
    let out_b_after  = v_none
    meas tran out_before   find v(out_$use)   at=t_start
    meas tran out_b_before find v(out_b_$use) at=t_start
    meas tran out_after    find v(out_$use)   at=t_end
    meas tran out_b_after  find v(out_b_$use) at=t_end
    let mid = (out_before + out_b_before)/2
    * outputs complementary before the edge and swapped after it
    if abs(out_before - out_b_before) lt 1 or (out_before - mid)*(out_after - mid) ge 0 or (out_b_before - mid)*(out_b_after - mid) ge 0
      echo "shifter_delay: $use does not switch cleanly at edge $&edge"
      let failed = failed + 1
    end
    let t_in    = t_none
    let t_out   = t_none
    let t_out_b = t_none
    * the last output crossing before t_end, so that a glitch cannot
    * shorten a delay
    meas tran t_in    when v(in_$use)=half    cross=1    td=t_start
    meas tran t_out   when v(out_$use)=mid    cross=last from=t_start to=t_end
    meas tran t_out_b when v(out_b_$use)=mid  cross=last from=t_start to=t_end
    if t_in lt t_start or t_in gt t_start + 20n or t_out lt t_in or t_out gt t_end or t_out_b lt t_in or t_out_b gt t_end
      echo "shifter_delay: no delay of $use at edge $&edge"
      let failed = failed + 1
    end
    let delay_out   = (t_out - t_in)/1n
    let delay_out_b = (t_out_b - t_in)/1n
    * largest so far in each direction
    let out_up      = out_before lt mid
    let out_rise    = out_rise   + out_up*(delay_out gt out_rise)*(delay_out - out_rise)
    let out_fall    = out_fall   + (1 - out_up)*(delay_out gt out_fall)*(delay_out - out_fall)
    let out_b_rise  = out_b_rise + (1 - out_up)*(delay_out_b gt out_b_rise)*(delay_out_b - out_b_rise)
    let out_b_fall  = out_b_fall + out_up*(delay_out_b gt out_b_fall)*(delay_out_b - out_b_fall)
    let edge = edge + 1
  end
  echo "out_rise_ns_$use = $&out_rise"
  echo "out_fall_ns_$use = $&out_fall"
  echo "out_b_rise_ns_$use = $&out_b_rise"
  echo "out_b_fall_ns_$use = $&out_b_fall"
  foreach delay out_rise out_fall out_b_rise out_b_fall
    let worst = worst + ($delay gt worst)*($delay - worst)
  end
end

if failed gt 0
  echo "shifter_delay: $&failed failed measures, no figure"
  quit 1
end
echo "shifter_delay_ns = $&worst"
.endc
