* dac_dnl: trim DAC differential nonlinearity over its 64 codes
* ============================================================================
* dac_dnl.sp  trim DAC output difference stepped through every code
* ============================================================================
* The bias block is included as a schematic; it is no listed cell of the
* DAC's configuration. The folding nodes are held at 0.27 V, their level
* at the typical operating point of the core (doc/design_record.rst).
* Each code is one operating point with the trim pins at vdd or vss
* levels through 10 kOhm. A transient through the codes stopped with
* 'timestep too small' on a pin edge in 2 to 16 of 30 extracted samples,
* whatever the edge, tolerance or node capacitance tried.
.include $ROOT/cells/kerint_bias.spice

* Every operating point of the extracted DAC ended in gmin stepping, so
* the direct Newton attempt is left out; it halved the run time.
.option noopiter

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
.csparam vdd_level = {vdd}
vvdd    vdd_src   0         {vdd}
rvdd    vdd_src   vdd       1
ibias   vdd       ibias     5u
rbias   vdd       ibias     100meg
xbias   vdd 0 ibias vbp vbpc vbn vbnc                                  kerint_bias

* ----------------------------------------------------------------------------
* Folding nodes
* ----------------------------------------------------------------------------
* Each node returns through an ammeter and 1 kOhm to its 0.27 V level, so
* a positive reading is current that the DAC sends into the node.
vfold   fold_src  0         0.27
vifp    foldp     fp_a      0
rfp     fp_a      fold_src  1k
vifn    foldn     fn_a      0
rfn     fn_a      fold_src  1k

* ----------------------------------------------------------------------------
* Trim pins
* ----------------------------------------------------------------------------
* set code by code from the control block
vt0     t0_src    0         0
vt1     t1_src    0         0
vt2     t2_src    0         0
vt3     t3_src    0         0
vt4     t4_src    0         0
vt5     t5_src    0         0
rt0     t0_src    t0        10k
rt1     t1_src    t1        10k
rt2     t2_src    t2        10k
rt3     t3_src    t3        10k
rt4     t4_src    t4        10k
rt5     t5_src    t5        10k

* ----------------------------------------------------------------------------
* DAC
* ----------------------------------------------------------------------------
xdac    vdd 0 t0 t1 t2 t3 t4 t5 foldp foldn vbp vbpc                   kerint_trimdac

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
set num_threads=1
save i(vifp) i(vifn)

* One operating point for each code, gathered in a plot of its own. An
* operating point that fails leaves no new plot, and ends the run.
setplot new
set store   = $curplot
let levels  = vector(64)
let code    = 0
while code lt 64
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32)
  let v0 = b0*vdd_level
  let v1 = b1*vdd_level
  let v2 = b2*vdd_level
  let v3 = b3*vdd_level
  let v4 = b4*vdd_level
  let v5 = b5*vdd_level
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  alter vt4 dc = $&v4
  alter vt5 dc = $&v5
  set before = $curplot
  op
  set point = $curplot
  strcmp same $point $before
  if $same eq 0
    echo "dac_dnl: no operating point at code $&code"
    quit 1
  end
  let level = i(vifp) - i(vifn)
  setplot $store
  let levels[code] = {$point}.level
  let code = code + 1
end

* Steps from code k to k+1 against the end-point LSB. An LSB of the
* wrong sign or near zero reads as a DNL of 1000.
let lsb     = (levels[63] - levels[0])/63
let steps   = levels[1,63] - levels[0,62]
let dnl     = steps/lsb - 1
let dnl_lsb = vecmax(abs(dnl))
if lsb lt 1n
  echo "dac_dnl: end-point LSB of $&lsb A is not a step"
  let dnl_lsb = 1000
end
let lsb_na  = lsb*1e9
let code32_na = levels[32]*1e9
let dnl_code = 0
while dnl_code lt 63
  if abs(dnl[dnl_code]) ge dnl_lsb
    break
  end
  let dnl_code = dnl_code + 1
end

echo "dnl_lsb = $&dnl_lsb"
echo "dnl_step = $&dnl_code"
echo "lsb_na = $&lsb_na"
echo "code32_na = $&code32_na"
.endc

.end
