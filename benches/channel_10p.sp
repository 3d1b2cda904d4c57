* kerint channel_10p: seven currents in either range, phases from pulse edges
* ============================================================================
* channel_10p.sp  channel at seven currents, phases through the kit's buffer
* ============================================================================
* The phases of the sequencer at period 1000, gap 2 and cds high come from
* pulse sources through 1 kOhm and sg13g2_buf_1, which costs far less than
* the sequencer under d_cosim. The 1 pF run of channel.sp judges the
* sequencer itself.

.include $ROOT/cells/kerint.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param range10 = 1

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
* sensor currents: 0.5 to 10 nA at 1 pF, 5 to 100 nA at 10 pF
.param scale     = {1 + 9 * range10}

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
* A ramp of 1 V over 200 us across one cap_cmim unit drawn like Cf draws
* 5 nA for each pF. Cf and Crange are ten such units in the 10 pF range.
vcfr    cfr_src   0        pwl(0 0 200u 1)
vcfa    cfr_src   cfr      0
xcfr    cfr       0        cap_cmim  w=25.7u  l=25.7u

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The step is held to 10 ns: when S1 closes on 10 pF the folding nodes
* swing far, and with 20 ns steps the solver stalls there.
.tran 20n {start + 7*cycle + 1u} 0 10n

.control
set num_threads=1
set numdgt=10
save v(aout) v(reset_on) v(first) v(hold) v(vdd) v(vddd) v(range_src) i(vvdd) i(vvddd) i(vcfa)
run
rusage time

meas tran vdd_avg  avg v(vdd)
meas tran vddd_avg avg v(vddd)
let half = vddd_avg/2
* the range pin's level gives range10 to the control block
meas tran range_level avg v(range_src)
let range_pin = floor(range_level/vddd_avg + 0.5)
let scale = 1 + 9*range_pin
echo "vdd $&vdd_avg"   > channel_meas.txt
echo "vddd $&vddd_avg" >> channel_meas.txt
echo "range10 $&range_pin" >> channel_meas.txt

meas tran open1  find v(aout) when v(reset_on)=half fall=1
meas tran close1 find v(aout) when v(hold)=half rise=1
meas tran open2  find v(aout) when v(reset_on)=half fall=2
meas tran close2 find v(aout) when v(hold)=half rise=2
meas tran open3  find v(aout) when v(reset_on)=half fall=3
meas tran close3 find v(aout) when v(hold)=half rise=3
meas tran open4  find v(aout) when v(reset_on)=half fall=4
meas tran close4 find v(aout) when v(hold)=half rise=4
meas tran open5  find v(aout) when v(reset_on)=half fall=5
meas tran close5 find v(aout) when v(hold)=half rise=5
meas tran open6  find v(aout) when v(reset_on)=half fall=6
meas tran close6 find v(aout) when v(hold)=half rise=6
meas tran open7  find v(aout) when v(reset_on)=half fall=7
meas tran close7 find v(aout) when v(hold)=half rise=7

let step1 = open1 - close1
let step2 = open2 - close2
let step3 = open3 - close3
let step4 = open4 - close4
let step5 = open5 - close5
let step6 = open6 - close6
let step7 = open7 - close7
let current1 = 0.5e-9*scale
echo "current_1 $&current1" >> channel_meas.txt
echo "step_1 $&step1" >> channel_meas.txt
let current2 = 1e-9*scale
echo "current_2 $&current2" >> channel_meas.txt
echo "step_2 $&step2" >> channel_meas.txt
let current3 = 2e-9*scale
echo "current_3 $&current3" >> channel_meas.txt
echo "step_3 $&step3" >> channel_meas.txt
let current4 = 4e-9*scale
echo "current_4 $&current4" >> channel_meas.txt
echo "step_4 $&step4" >> channel_meas.txt
let current5 = 6e-9*scale
echo "current_5 $&current5" >> channel_meas.txt
echo "step_5 $&step5" >> channel_meas.txt
let current6 = 8e-9*scale
echo "current_6 $&current6" >> channel_meas.txt
echo "step_6 $&step6" >> channel_meas.txt
let current7 = 10e-9*scale
echo "current_7 $&current7" >> channel_meas.txt
echo "step_7 $&step7" >> channel_meas.txt

* CDS result, aout at first less aout at hold
meas tran first1 find v(aout) when v(first)=half rise=1
meas tran first2 find v(aout) when v(first)=half rise=2
meas tran first3 find v(aout) when v(first)=half rise=3
meas tran first4 find v(aout) when v(first)=half rise=4
meas tran first5 find v(aout) when v(first)=half rise=5
meas tran first6 find v(aout) when v(first)=half rise=6
meas tran first7 find v(aout) when v(first)=half rise=7
let cds1 = first1 - close1
let cds2 = first2 - close2
let cds3 = first3 - close3
let cds4 = first4 - close4
let cds5 = first5 - close5
let cds6 = first6 - close6
let cds7 = first7 - close7
echo "cds_1 $&cds1" >> channel_meas.txt
echo "cds_2 $&cds2" >> channel_meas.txt
echo "cds_3 $&cds3" >> channel_meas.txt
echo "cds_4 $&cds4" >> channel_meas.txt
echo "cds_5 $&cds5" >> channel_meas.txt
echo "cds_6 $&cds6" >> channel_meas.txt
echo "cds_7 $&cds7" >> channel_meas.txt

* integration time, CDS interval and Cf of the full-scale cycle
meas tran t_int trig v(reset_on) val=half fall=7 targ v(hold) val=half rise=7
meas tran t_cds trig v(first) val=half rise=7 targ v(hold) val=half rise=7
meas tran icfr  avg i(vcfa) from=20u to=180u
let cf_replica = scale*abs(icfr)*200e-6
echo "t_int $&t_int" >> channel_meas.txt
echo "t_cds $&t_cds" >> channel_meas.txt
echo "cf_replica $&cf_replica" >> channel_meas.txt

meas tran tfirst when v(reset_on)=half fall=1
meas tran tlast  when v(reset_on)=half fall=7
meas tran ivdd   avg i(vvdd)  from=tfirst to=tlast
meas tran ivddd  avg i(vvddd) from=tfirst to=tlast
let ivdd_avg  = -ivdd
let ivddd_avg = -ivddd
echo "ivdd_avg $&ivdd_avg"   >> channel_meas.txt
echo "ivddd_avg $&ivddd_avg" >> channel_meas.txt
.endc

.end
