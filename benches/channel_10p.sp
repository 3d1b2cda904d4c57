* kerint channel_10p: seven currents in either range, phases from pulse edges
* ============================================================================
* channel_10p.sp  channel at seven currents, phases through the kit's buffer
* ============================================================================
* The phases of the sequencer at period 1000, gap 2 and cds high come from
* pulse sources through 1 kOhm and sg13g2_buf_1, which costs far less than
* the sequencer under d_cosim. The 1 pF run of channel.sp judges the
* sequencer itself.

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

.include $ROOT/benches/channel_circuit.inc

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
.include $ROOT/benches/channel_measure.inc
.endc

.end
