* ============================================================================
* channel_circuit.inc  supplies, sensor, trim, channel and Cf replica
* ============================================================================
* The channel benches include this after setting these parameters.
*
*   parameter   meaning                                        unit
*   start       fall of the first reset_on                     s
*   cycle       one reset-integrate-hold-gap cycle             s
*   edge        rise of each sensor current step               s
*   scale       sensor current of the 1 pF range times this
*   range10     level of the range pin, 0 or 1
*
* reset_on and shunt_on are the deck's own nodes.

.include $ROOT/cells/kerint.spice
.include $ROOT/cells/kerint_wires.spice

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
* Current steps 1 us after the start of each reset, so every cycle
* integrates one settled value. The sensor returns to its own 1.6 V.
vsens   sens_ret  0        1.6
rsens   iin       sens_ret 1g
csens   iin       sens_ret 10p
isens   sens_ret  iin      pwl(0 {0.5n*scale}
+ {start + 1*cycle + 1u} {0.5n*scale} {start + 1*cycle + 1u + edge} {1n*scale}
+ {start + 2*cycle + 1u} {1n*scale}   {start + 2*cycle + 1u + edge} {2n*scale}
+ {start + 3*cycle + 1u} {2n*scale}   {start + 3*cycle + 1u + edge} {4n*scale}
+ {start + 4*cycle + 1u} {4n*scale}   {start + 4*cycle + 1u + edge} {6n*scale}
+ {start + 5*cycle + 1u} {6n*scale}   {start + 5*cycle + 1u + edge} {8n*scale}
+ {start + 6*cycle + 1u} {8n*scale}   {start + 6*cycle + 1u + edge} {10n*scale})

* ----------------------------------------------------------------------------
* Trim code 32 and range
* ----------------------------------------------------------------------------
vtlow   tlow      0        0
vthigh  thigh     0        {vdd}
rt0     tlow      t0       10k
rt1     tlow      t1       10k
rt2     tlow      t2       10k
rt3     tlow      t3       10k
rt4     tlow      t4       10k
rt5     thigh     t5       10k
vrange  range_src 0        {range10*vddd}
rrange  range_src range10  10k

* ----------------------------------------------------------------------------
* Channel and ADC load
* ----------------------------------------------------------------------------
xdut    vdd vddd 0 iin vref ibias t0 t1 t2 t3 t4 t5 range10 reset_on shunt_on aout  kerint
xadc    aout      0        cap_cmim  w=57.7u  l=57.7u

* ----------------------------------------------------------------------------
* Cf replica
* ----------------------------------------------------------------------------
* The gain error is read against I·T/Cf with Cf of this corner. A ramp of
* 1 V over 200 us across one cap_cmim unit drawn like Cf draws 5 nA for each
* pF; the measures read it with these times typed in. Cf and Crange are ten
* such units in the 10 pF range.
vcfr    cfr_src   0        pwl(0 0 200u 1)
vcfa    cfr_src   cfr      0
xcfr    cfr       0        cap_cmim  w=25.7u  l=25.7u
