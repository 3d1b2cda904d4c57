* kerint channel: seven currents, one reset-integrate-hold cycle each
* ============================================================================
* channel.sp  whole channel at seven sensor currents
* ============================================================================
* The sequencer runs under d_cosim with cds high in the 1 pF range, so this
* bench judges the sequencer on transistors and reads the single sample at
* hold and the CDS result from the same cycles.

.include $ROOT/benches/sequencer_drive.inc

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* 128 reset + 1000 integrate + 32 hold + 2 gap cycles of 100 ns, with
* the first sample of CDS 32 cycles into the integration
.param seq_period  = 1000
.param seq_gap     = 2
.param seq_cds     = 1
.param seq_release = 2u
.param cycle       = {(128 + seq_period + 32 + seq_gap) * seq_tclk}
.param start       = seq_release
.param edge        = 1u
.param range10     = 0
.param scale       = 1

.include $ROOT/benches/channel_circuit.inc

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.tran 20n {start + 7*cycle + 1u}

* ngspice drops trtol to 1 for the whole circuit when an XSPICE device is
* present; xtrtol puts its default back for this run. Fewer rejected steps
* also spare d_cosim, which cannot step back.
.control
set num_threads=1
set numdgt=10
set xtrtol=7
save v(aout) v(reset_on) v(first) v(hold) v(vdd) v(vddd) v(range_src) i(vvdd) i(vvddd) i(vcfa)
run
rusage time
.include $ROOT/benches/channel_measure.inc
.endc

.end
