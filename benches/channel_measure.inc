* ============================================================================
* channel_measure.inc  measures of the seven channel cycles
* ============================================================================
* Included inside the .control block of a channel bench after its run. It
* writes channel_meas.txt for benches/channel.py: supplies, the range pin,
* the seven currents with their steps from the fall of reset_on to the rise
* of hold and their CDS results from the rise of first, the times of the
* last cycle, the Cf replica and the supply currents.

meas tran vdd_avg  avg v(vdd)
meas tran vddd_avg avg v(vddd)
let half = vddd_avg/2
* the range pin's level gives range10 to the measures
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
