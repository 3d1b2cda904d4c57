* kerint macro_step: full-scale step of the channel drawn as one macro
* ============================================================================
* macro_step.sp  three cycles of the macro kerint, phases from pulse edges
* ============================================================================
* The bench of the macro's row macro_full_scale_step (architecture section
* 11). The channel is the cell kerint alone, instantiated by name: signoff
* supplies its netlist (the macro's extraction, or its schematic files under
* --schematic), so this deck includes no file of cells/.
*
* Three reset-integrate-hold cycles in the 1 pF range at 0.5, 5 and 10 nA.
* The phases of the sequencer at period 1000 and gap 2 come from pulse
* sources through the kit's rppd and sg13g2_buf_1 on vddd, as in
* channel_10p.sp; no d_cosim sequencer, since this deck does not judge it.
* first and hold, the ADC's sample strobes, go to the measures only.
*
* Figures, read as the channel bench reads them (benches/channel.py):
*   step            aout at the fall of reset_on less aout at the rise of hold
*   full_scale_step_v   the 10 nA step, the row's figure
*   linearity_mv    the 5 nA step less the line through the 0.5 and 10 nA
*                   steps, signed
*   pedestal_mv     intercept at zero current of that end-point line
*   CDS result      aout at the rise of first less aout at the rise of hold;
*                   cds_zero_mv is the magnitude of its end-point intercept

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* 128 reset + 1000 integrate + 32 hold + 2 gap cycles of 100 ns, the first
* sample 32 cycles after the fall of reset_on, shunt_on 2 cycles after it
.param tclk      = 100n
.param reset_len = {128 * tclk}
.param integrate = {1000 * tclk}
.param hold_len  = {32 * tclk}
.param gap_len   = {2 * tclk}
.param first_at  = {32 * tclk}
.param cycle     = {reset_len + integrate + hold_len + gap_len}
.param start     = 2u
.param edge      = 1u
.param slew      = 2n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvdd    vdd_src   0        {vdd}
rvdd    vdd_src   vdd      1
cvdd    vdd       0        10n
vvddd   vddd_src  0        {vddd}
rvddd   vddd_src  vddd     1
cvddd   vddd      0        10n

* ----------------------------------------------------------------------------
* Reference and bias
* ----------------------------------------------------------------------------
vref    vref_src  0        1.6
rref    vref_src  vref     1k
cref    vref      0        100p
ibias   vdd       ibias    5u
rbias   vdd       ibias    100meg

* ----------------------------------------------------------------------------
* Sensor
* ----------------------------------------------------------------------------
* 0.5, 5 and 10 nA, each step 1 us after the start of a reset, so that every
* cycle integrates one settled value. The sensor returns to its own 1.6 V.
* The measures read the current back and hold it to these values.
vsens   sens_ret  0        1.6
rsens   iin       sens_ret 1g
csens   iin       sens_ret 10p
isens   sens_ret  iin      pwl(0 0.5n
+ {start + 1*cycle + 1u} 0.5n {start + 1*cycle + 1u + edge} 5n
+ {start + 2*cycle + 1u} 5n   {start + 2*cycle + 1u + edge} 10n)

* ----------------------------------------------------------------------------
* Trim code 32 and the 1 pF range
* ----------------------------------------------------------------------------
vtlow   tlow      0        0
vthigh  thigh     0        {vdd}
rt0     tlow      t0       10k
rt1     tlow      t1       10k
rt2     tlow      t2       10k
rt3     tlow      t3       10k
rt4     tlow      t4       10k
rt5     thigh     t5       10k
vrange  range_src 0        0
rrange  range_src range10  10k

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
* reset_on starts high, so the channel powers up in reset
vron    ron_src   0        pulse({vddd} 0 {start + reset_len} {slew} {slew} {integrate + hold_len + gap_len - slew} {cycle})
vshunt  sh_src    0        pulse(0 {vddd} {start + reset_len + gap_len} {slew} {slew} {integrate + hold_len - gap_len - slew} {cycle})
vfirst  first_src 0        pulse(0 {vddd} {start + reset_len + first_at} {slew} {slew} {integrate + hold_len - first_at - slew} {cycle})
vhold   hold_src  0        pulse(0 {vddd} {start + reset_len + integrate} {slew} {slew} {hold_len - slew} {cycle})
xrron   ron_src   ron_in   0        rppd  w=0.5u  l=2u
xrshunt sh_src    sh_in    0        rppd  w=0.5u  l=2u
xrfirst first_src first_in 0        rppd  w=0.5u  l=2u
xrhold  hold_src  hold_in  0        rppd  w=0.5u  l=2u
xbron   reset_on  ron_in   vddd     0        sg13g2_buf_1
xbshunt shunt_on  sh_in    vddd     0        sg13g2_buf_1
xbfirst first     first_in vddd     0        sg13g2_buf_1
xbhold  hold      hold_in  vddd     0        sg13g2_buf_1
xwron   reset_on  0        cparasitic  c=20f
xwshunt shunt_on  0        cparasitic  c=20f
xwfirst first     0        cparasitic  c=50f
xwhold  hold      0        cparasitic  c=50f

* ----------------------------------------------------------------------------
* The macro and the ADC load
* ----------------------------------------------------------------------------
xdut    vdd vddd 0 iin vref ibias t0 t1 t2 t3 t4 t5 range10 reset_on shunt_on aout  kerint
xadc    aout      0        cap_cmim  w=57.7u  l=57.7u

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* No XSPICE device, so no xtrtol. reltol comes from the configuration's
* [spice] options (1e-4 in the channel's), Gear is set here as well.
* chgtol: the default of 10 fC lets the truncation-error check pass a step
* that moves a folding node of some 50 fF by 0.2 V. At the start of a reset
* after a 0.5 V step, foldn swings from 0.3 to 1.7 V in 30 ns, and with the
* default the slow corner stopped there on 'timestep too small' (schematic,
* at 234.49 us). At 1 fC the error allowed there is some 20 mV; the four
* corners then run, for about the same CPU time.
.option method=gear chgtol=1e-15
.tran 20n {start + 3*cycle + 1u}

.control
set num_threads=1
set numdgt=10
* a failed operating point must stop the run rather than fall back to a
* transient one, which can leave the shifters' latches metastable
optran 1 1 1 0 10u 0
save v(aout) v(reset_on) v(first) v(hold) v(vddd) @isens[current]
run
rusage time

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* A failed meas keeps the value it had, so each starts from an impossible
* one and is checked: its time must fall within 0.5 us of the pulse edge
* that makes it, its level must be a node voltage, its current the nominal
* one within 2 %. A figure is printed only when every measure it depends on
* passed; otherwise it is absent, and the deck exits with 1. meas keeps 7
* significant digits, 1 uV on aout, so the figures in mV resolve to about
* 0.002 mV.
* Nominal times of the edges, as the pulse sources above place them
let t_start   = 2u
let t_cycle   = 116.2u
let t_reset   = 12.8u
let t_integ   = 100u
let t_first   = 3.2u
let t_window  = 0.5u
compose i_nominal values 0.5e-9 5e-9 10e-9

let failed = 0
let vddd_avg = -1e3
meas tran vddd_avg avg v(vddd)
if vddd_avg lt 0.5 or vddd_avg gt 2
  echo "macro_step: vddd is not up"
  let failed = failed + 1
end
let half = vddd_avg/2

compose step_ok values 0 0 0
compose cds_ok  values 0 0 0
compose steps   values 0 0 0
compose cds_v   values 0 0 0
compose currents values 0 0 0
foreach k 1 2 3
  let index = $k - 1
  let t_open  = -1
  let t_close = -1
  let t_early = -1
  let v_open  = -1e3
  let v_close = -1e3
  let v_early = -1e3
  let i_sens  = -1
  meas tran t_open  when v(reset_on)=half fall=$k
  meas tran t_close when v(hold)=half rise=$k
  meas tran t_early when v(first)=half rise=$k
  * the nominal fall of reset_on in this cycle
  let t_nominal = t_start + t_reset + index*t_cycle
  let ok = abs(t_open - t_nominal) lt t_window and abs(t_close - t_nominal - t_integ) lt t_window
  if ok
    meas tran v_open  find v(aout) at=t_open
    meas tran v_close find v(aout) at=t_close
    meas tran i_sens  avg @isens[current] from=t_open to=t_close
    let ok = v_open gt -1 and v_close gt -1 and abs(i_sens/i_nominal[index] - 1) lt 0.02
  end
  if ok
    let steps[index] = v_open - v_close
    let currents[index] = i_sens
    let step_ok[index] = 1
  else
    echo "macro_step: no step in cycle $k"
    let failed = failed + 1
  end
  let ok_cds = ok and abs(t_early - t_nominal - t_first) lt t_window
  if ok_cds
    meas tran v_early find v(aout) at=t_early
    let ok_cds = v_early gt -1
  end
  if ok_cds
    let cds_v[index] = v_early - v_close
    let cds_ok[index] = 1
  else
    echo "macro_step: no CDS result in cycle $k"
    let failed = failed + 1
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if step_ok[0]
  let value = steps[0]
  echo "step_0p5na_v = $&value"
end
if step_ok[1]
  let value = steps[1]
  echo "step_5na_v = $&value"
end
if step_ok[2]
  let value = steps[2]
  echo "step_10na_v = $&value"
  echo "full_scale_step_v = $&value"
end
* end-point line through the 0.5 and 10 nA steps
if step_ok[0] and step_ok[1] and step_ok[2]
  let slope = (steps[2] - steps[0])/(currents[2] - currents[0])
  let linearity_mv = (steps[1] - steps[0] - slope*(currents[1] - currents[0]))*1e3
  let pedestal_mv  = (steps[0] - slope*currents[0])*1e3
  echo "linearity_mv = $&linearity_mv"
  echo "pedestal_mv = $&pedestal_mv"
end
if cds_ok[0]
  let value = cds_v[0]
  echo "cds_0p5na_v = $&value"
end
if cds_ok[1]
  let value = cds_v[1]
  echo "cds_5na_v = $&value"
end
if cds_ok[2]
  let value = cds_v[2]
  echo "cds_10na_v = $&value"
  echo "cds_step_v = $&value"
end
if cds_ok[0] and cds_ok[2] and step_ok[0] and step_ok[2]
  let cds_slope   = (cds_v[2] - cds_v[0])/(currents[2] - currents[0])
  let cds_zero_mv = abs(cds_v[0] - cds_slope*currents[0])*1e3
  echo "cds_zero_mv = $&cds_zero_mv"
end

if failed gt 0
  echo "macro_step: $&failed failed measures, the figures that depend on them are left out"
  quit 1
end
.endc

.end
