* ============================================================================
* sequencer_drive.inc  kerint_seq under d_cosim driving the channel inputs
* ============================================================================
* The including deck sets these parameters and drives the node vddd.
*
*   parameter     meaning                                       unit
*   vddd          logic supply, clock and bridge levels         V
*   seq_period    period pins, 0 to 4095                        cycles
*   seq_gap       gap pins, 0 to 7                              cycles
*   seq_cds       cds pin, 0 or 1
*   seq_release   rise of rst_n                                 s
*
* reset_on, shunt_on, hold and first each come out on vddd from one
* sg13g2_buf_1.
* The 10 MHz clock is made inside the d_cosim wrapper with its first rising
* edge at 51.1 ns; seq_tclk gives its period to the including deck's
* measures. Build the sequencer first with
*   iverilog -g2012 -s kerint_seq_cosim -o build/tb/kerint_seq_cosim.vvp
*            tb/kerint_seq_cosim.sv rtl/kerint_seq.sv

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param seq_tclk = 100n

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------

Vseq_rst    seq_rst_source 0 pwl(0 0 {seq_release} 0 {seq_release+2n} {vddd})
Xseq_rrst   seq_rst_source seq_rst_n 0 rppd w=0.5u l=2u    ; about 1 kohm
Xseq_wrst   seq_rst_n 0 cparasitic c=10f

* ----------------------------------------------------------------------------
* Static pins
* ----------------------------------------------------------------------------
* Each bit is the parameter's binary digit at vddd, strapped through 1 kohm.

Vseq_p11 seq_p11_source 0 {vddd*(floor(seq_period/2048) - 2*floor(seq_period/4096))}
Vseq_p10 seq_p10_source 0 {vddd*(floor(seq_period/1024) - 2*floor(seq_period/2048))}
Vseq_p9  seq_p9_source  0 {vddd*(floor(seq_period/512)  - 2*floor(seq_period/1024))}
Vseq_p8  seq_p8_source  0 {vddd*(floor(seq_period/256)  - 2*floor(seq_period/512))}
Vseq_p7  seq_p7_source  0 {vddd*(floor(seq_period/128)  - 2*floor(seq_period/256))}
Vseq_p6  seq_p6_source  0 {vddd*(floor(seq_period/64)   - 2*floor(seq_period/128))}
Vseq_p5  seq_p5_source  0 {vddd*(floor(seq_period/32)   - 2*floor(seq_period/64))}
Vseq_p4  seq_p4_source  0 {vddd*(floor(seq_period/16)   - 2*floor(seq_period/32))}
Vseq_p3  seq_p3_source  0 {vddd*(floor(seq_period/8)    - 2*floor(seq_period/16))}
Vseq_p2  seq_p2_source  0 {vddd*(floor(seq_period/4)    - 2*floor(seq_period/8))}
Vseq_p1  seq_p1_source  0 {vddd*(floor(seq_period/2)    - 2*floor(seq_period/4))}
Vseq_p0  seq_p0_source  0 {vddd*(floor(seq_period)      - 2*floor(seq_period/2))}
Vseq_g2  seq_g2_source  0 {vddd*(floor(seq_gap/4)       - 2*floor(seq_gap/8))}
Vseq_g1  seq_g1_source  0 {vddd*(floor(seq_gap/2)       - 2*floor(seq_gap/4))}
Vseq_g0  seq_g0_source  0 {vddd*(floor(seq_gap)         - 2*floor(seq_gap/2))}
Vseq_cds seq_cds_source 0 {vddd*(floor(seq_cds)         - 2*floor(seq_cds/2))}

Xseq_rp11 seq_p11_source seq_p11 0 rppd w=0.5u l=2u
Xseq_rp10 seq_p10_source seq_p10 0 rppd w=0.5u l=2u
Xseq_rp9  seq_p9_source  seq_p9  0 rppd w=0.5u l=2u
Xseq_rp8  seq_p8_source  seq_p8  0 rppd w=0.5u l=2u
Xseq_rp7  seq_p7_source  seq_p7  0 rppd w=0.5u l=2u
Xseq_rp6  seq_p6_source  seq_p6  0 rppd w=0.5u l=2u
Xseq_rp5  seq_p5_source  seq_p5  0 rppd w=0.5u l=2u
Xseq_rp4  seq_p4_source  seq_p4  0 rppd w=0.5u l=2u
Xseq_rp3  seq_p3_source  seq_p3  0 rppd w=0.5u l=2u
Xseq_rp2  seq_p2_source  seq_p2  0 rppd w=0.5u l=2u
Xseq_rp1  seq_p1_source  seq_p1  0 rppd w=0.5u l=2u
Xseq_rp0  seq_p0_source  seq_p0  0 rppd w=0.5u l=2u
Xseq_rg2  seq_g2_source  seq_g2  0 rppd w=0.5u l=2u
Xseq_rg1  seq_g1_source  seq_g1  0 rppd w=0.5u l=2u
Xseq_rg0  seq_g0_source  seq_g0  0 rppd w=0.5u l=2u
Xseq_rcds seq_cds_source seq_cds 0 rppd w=0.5u l=2u

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
* The input threshold is one level with no unknown band, because an input
* that passes through x gives Verilog two edges. The bridges' edges and the
* cosimulation delay of 1 ns stand for the flip-flops' clock-to-output time.
* d_cosim cannot step back, and it breaks the analog step a third of its
* delay after the clock edge; at 300 ps that break lay 0.2 ns before the
* output edge, and ngspice stalled there at the first fall of reset_on with
* the drawn shifters. reset_on
* comes out of the wrapper inverted and its bridge swaps the levels, because
* d_cosim holds its outputs at 0 through the operating point and the channel
* must start in reset.

Aseq_in  [seq_rst_n seq_p11 seq_p10 seq_p9 seq_p8 seq_p7 seq_p6 seq_p5
+         seq_p4 seq_p3 seq_p2 seq_p1 seq_p0 seq_g2 seq_g1 seq_g0 seq_cds]
+        [seq_rst_n_d seq_p11_d seq_p10_d seq_p9_d seq_p8_d seq_p7_d
+         seq_p6_d seq_p5_d seq_p4_d seq_p3_d seq_p2_d seq_p1_d seq_p0_d
+         seq_g2_d seq_g1_d seq_g0_d seq_cds_d] seq_input
.model seq_input adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p)

Aseq     [seq_rst_n_d seq_p11_d seq_p10_d seq_p9_d seq_p8_d seq_p7_d
+         seq_p6_d seq_p5_d seq_p4_d seq_p3_d seq_p2_d seq_p1_d seq_p0_d
+         seq_g2_d seq_g1_d seq_g0_d seq_cds_d]
+        [seq_reset_off_d seq_shunt_on_d seq_hold_d seq_first_d] seq_logic
.model seq_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/tb/kerint_seq_cosim.vvp"] delay=1n)

Aseq_reset [seq_reset_off_d] [seq_reset_on_a] seq_output_inverted
Aseq_out   [seq_shunt_on_d seq_hold_d seq_first_d] [seq_shunt_on_a seq_hold_a seq_first_a] seq_output
.model seq_output_inverted dac_bridge(out_low={vddd} out_high=0 out_undef={vddd/2} t_rise=200p t_fall=200p)
.model seq_output          dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=200p t_fall=200p)

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------

Xseq_buf_reset reset_on seq_reset_on_a vddd 0 sg13g2_buf_1
Xseq_buf_shunt shunt_on seq_shunt_on_a vddd 0 sg13g2_buf_1
Xseq_buf_hold  hold     seq_hold_a     vddd 0 sg13g2_buf_1
Xseq_buf_first first    seq_first_a    vddd 0 sg13g2_buf_1
Xseq_whold     hold     0 cparasitic c=50f                 ; line to the ADC
Xseq_wfirst    first    0 cparasitic c=50f                 ; line to the ADC
