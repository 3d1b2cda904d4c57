* seq_drive  sequencer, level shifters and switch gate loads
* ============================================================================
* seq_drive.sp  sequencer drive into the level shifters
* ============================================================================
* vdd ramps while vddd is absent, so the shifters start from a zero operating
* point and settle in their rest states. vddd follows, rst_n is released, and
* two short cycles in CDS mode run through the shifters into the switch gate
* loads. The period of 20 is below the CDS floor, so each integration lasts
* 33 cycles.

* Kit models for a run by hand at typical; signoff puts in its own
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/cells/kerint_lvlshift_rest_high.spice
.include $ROOT/cells/kerint_lvlshift_rest_low.spice
.include $ROOT/benches/sequencer_drive.inc

.param vdd         = 3.3
.param vddd        = 1.2
.param seq_period  = 20
.param seq_gap     = 2
.param seq_cds     = 1
.param seq_release = 18u

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vvdd  vdd  0 pwl(0 0 10u {vdd})
Vvddd vddd 0 pwl(0 0 14u 0 16u {vddd})
Vref  ref  0 1.6

* ----------------------------------------------------------------------------
* Level shifters and switch gates
* ----------------------------------------------------------------------------
* S1a and S1b hang on sw_b and S2 on sh_b, each a 3u/0.5u PMOS with its
* channel at the reset level.

Xwire_reset reset_on 0 cparasitic c=10f
Xwire_shunt shunt_on 0 cparasitic c=10f

Xshift_reset vdd vddd 0 reset_on reset_gate sw_b kerint_lvlshift_rest_high
Xshift_shunt vdd vddd 0 shunt_on shunt_gate sh_b kerint_lvlshift_rest_low

XS1a ref sw_b ref ref sg13_hv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XS1b ref sw_b ref ref sg13_hv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XS2  ref sh_b ref ref sg13_hv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xwire_sw sw_b 0 cparasitic c=20f
Xwire_sh sh_b 0 cparasitic c=20f

* ----------------------------------------------------------------------------
* Rest states and idle currents
* ----------------------------------------------------------------------------
* The rest state is read with vddd absent, the idle currents in the reset
* phase before the release and in the integrate phase with both shifters
* flipped. A time step above 10 ns gains nothing, because the clock edges
* set the step.

.tran 10n 56u

.meas tran sw_b_rest_v       find v(sw_b) at=12u
.meas tran sh_b_rest_v       find v(sh_b) at=12u
.meas tran gate_high_v       find v(sw_b) at=32.5u
.meas tran ivdd_rest         find i(Vvdd)  at=12u
.meas tran ivdd_reset        find i(Vvdd)  at=25u
.meas tran ivdd_integrate    find i(Vvdd)  at=32.5u
.meas tran ivddd_integrate   find i(Vvddd) at=32.5u
.meas tran ivdd_rest_na      param='-1e9*ivdd_rest'
.meas tran ivdd_reset_na     param='-1e9*ivdd_reset'
.meas tran ivdd_integrate_na param='-1e9*ivdd_integrate'
.meas tran ivddd_idle_na     param='-1e9*ivddd_integrate'

* Largest distance of a switch gate from its rest level. The high level is
* the shifter's own rail, read on sw_b in the integrate phase, because the
* shifters hold their switch gates below vdd.
.meas tran rest_error_v      param='max(sw_b_rest_v, gate_high_v - sh_b_rest_v)'
.meas tran gate_drop_v       param='vdd - gate_high_v'

* ----------------------------------------------------------------------------
* Phase edges
* ----------------------------------------------------------------------------
* Times are taken at vddd/2 after the release of rst_n, and counted in clock
* cycles from the fall of reset_on.

.meas tran t_reset_fall  when v(reset_on)={vddd/2} fall=1 td={seq_release}
.meas tran t_shunt_rise  when v(shunt_on)={vddd/2} rise=1 td={seq_release}
.meas tran t_hold_rise   when v(hold)={vddd/2}     rise=1 td={seq_release}
.meas tran t_hold_fall   when v(hold)={vddd/2}     fall=1 td={seq_release}
.meas tran t_shunt_fall  when v(shunt_on)={vddd/2} fall=1 td={seq_release}
.meas tran t_reset_rise  when v(reset_on)={vddd/2} rise=1 td={seq_release}
.meas tran t_reset_fall2 when v(reset_on)={vddd/2} fall=2 td={seq_release}
.meas tran t_first_rise  when v(first)={vddd/2}    rise=1 td={seq_release}
.meas tran t_first_fall  when v(first)={vddd/2}    fall=1 td={seq_release}

.meas tran first_reset_cycles param='(t_reset_fall - seq_release)/seq_tclk'
.meas tran shunt_cycles       param='(t_shunt_rise - t_reset_fall)/seq_tclk'
.meas tran integrate_cycles   param='(t_hold_rise - t_reset_fall)/seq_tclk'
.meas tran hold_cycles        param='(t_hold_fall - t_hold_rise)/seq_tclk'
.meas tran shunt_hold_ns      param='(t_shunt_fall - t_hold_fall)/1n'
.meas tran gap_cycles         param='(t_reset_rise - t_shunt_fall)/seq_tclk'
.meas tran reset_cycles       param='(t_reset_fall2 - t_reset_rise)/seq_tclk'
.meas tran first_cycles       param='(t_first_rise - t_reset_fall)/seq_tclk'
.meas tran first_hold_ns      param='(t_first_fall - t_hold_fall)/1n'
.meas tran clock_to_reset_ns  param='(t_reset_fall - 51.1n - seq_tclk*floor((t_reset_fall - 51.1n)/seq_tclk))/1n'

* Largest distance of a phase length from the one the pins ask for
.meas tran phase_error_cycles param='max(max(max(abs(shunt_cycles - max(seq_gap, 1)), abs(integrate_cycles - max(seq_period, max(max(seq_gap, 1) + 1, 33*seq_cds)))), max(abs(hold_cycles - 32), abs(gap_cycles - max(seq_gap, 1)))), max(abs(reset_cycles - 128), abs(first_cycles - 32)))'

* ----------------------------------------------------------------------------
* Shifter delays
* ----------------------------------------------------------------------------
* From the shifter input at vddd/2 to the switch gate at half of its swing,
* which is the shifter's rail.

.meas tran s1_open   trig v(reset_on) val={vddd/2} fall=1 td={seq_release} targ par('v(sw_b)/v(xshift_reset.rail)') val=0.5 rise=1 td={seq_release}
.meas tran s1_close  trig v(reset_on) val={vddd/2} rise=1 td={seq_release} targ par('v(sw_b)/v(xshift_reset.rail)') val=0.5 fall=1 td={seq_release}
.meas tran s2_close  trig v(shunt_on) val={vddd/2} rise=1 td={seq_release} targ par('v(sh_b)/v(xshift_shunt.rail)') val=0.5 fall=1 td={seq_release}
.meas tran s2_open   trig v(shunt_on) val={vddd/2} fall=1 td={seq_release} targ par('v(sh_b)/v(xshift_shunt.rail)') val=0.5 rise=1 td={seq_release}
.meas tran s1_s2_gap trig par('v(sw_b)/v(xshift_reset.rail)') val=0.5 rise=1 td={seq_release} targ par('v(sh_b)/v(xshift_shunt.rail)') val=0.5 fall=1 td={seq_release}
.meas tran s2_s1_gap trig par('v(sh_b)/v(xshift_shunt.rail)') val=0.5 rise=1 td={seq_release} targ par('v(sw_b)/v(xshift_reset.rail)') val=0.5 fall=1 td={seq_release}

.meas tran s1_open_ns       param='s1_open/1n'
.meas tran s1_close_ns      param='s1_close/1n'
.meas tran s2_close_ns      param='s2_close/1n'
.meas tran s2_open_ns       param='s2_open/1n'
.meas tran s1_s2_gap_ns     param='s1_s2_gap/1n'
.meas tran s2_s1_gap_ns     param='s2_s1_gap/1n'
.meas tran shifter_delay_ns param='max(max(s1_open, s1_close), max(s2_close, s2_open))/1n'

.save v(reset_on) v(shunt_on) v(hold) v(first) v(sw_b) v(sh_b) v(xshift_reset.rail) v(xshift_shunt.rail) i(Vvdd) i(Vvddd)

* ngspice drops trtol to 1 for the whole circuit when an XSPICE device is
* present; xtrtol puts its default back for this run. Fewer rejected steps
* also spare d_cosim, which cannot step back.
.control
set num_threads=1
set xtrtol=7
.endc

.end
