<!-- ========================================================================
     README.md  kerint switched-integrator channel on IHP SG13G2
     ======================================================================== -->

# kerint

## 1 Design

kerint is one switched-integrator channel for a picoampere-to-nanoampere
measurement chip on IHP SG13G2. A sensor of 1 GOhm and 10 pF sources up to
10 nA into the summing node of a folded-cascode OTA with 1 pF of cap_cmim in
feedback. After each reset the OTA output falls from the 1.6 V reset level by
I·T/Cf, which is 1 V for 10 nA over 100 us, and a PMOS source follower drives
the result into a 5 pF ADC load. The ADC samples at the rising edge of hold.

The reset switch is a T-switch. Its middle node is held at vref while it is
open, and the n-well of its PMOS devices sits on that middle node, so the
junction on the summing node is biased only by the OTA offset and the
open-input leakage stays far below a picoampere. There is no input switch.
Every block is built from sg13_hv devices and the kit's passives.

The SG13G2 Process Specification rates the HV oxide at 3.3 V, below the
3.6 V of the highest supply. Each level shifter therefore runs its latch and
its output inverters from a local rail one PMOS diode below vdd, which also
sets the high level of the switch gates, 2.3 V at slow_cold and 2.95 V at
fast in the seq_drive bench (schematic, signoff sim). The S1b gate then
sees less than 3.3 V even when the OTA output rails near 0 V. A bleed of
three long NMOS diodes holds the rail, so each shifter draws 0.12 to
0.17 uA at fast. The trim DAC steers each binary source with a PMOS pair
that compares its pin with vbpc, and a guard PMOS keeps the pin device's
drain above 1.5 V. Every device is at or above its rated length.

The channel has two ranges, chosen by the static pin range10 at vddd
levels. With range10 low it integrates onto Cf alone (the 1 pF range, 10 nA
full scale). With range10 high a range switch puts Crange of 9 pF, nine MIM
units of the size of Cf, in parallel with Cf (the 10 pF range), so that
100 nA over 100 us gives the 1 V step. In the 1 pF range a park switch
across Crange holds its plate at out during reset, so Crange only loads the
output. Both switches are PMOS devices in one n-well on vref, and every
junction that reaches the summing node then sits at the OTA offset in both
ranges. A third level shifter drives their gates from vss to the shifter
rail and rests in the 1 pF range while vddd is absent. In the lower half of
the swing the park switch turns off, and its plate follows out through
Crange, whose charge each reset sets to zero.

The block diagram shows the channel and its sequencer.

```
                               kerint_core
  sensor                 +--------------------------------------------+
  1 GOhm || 10 pF   iin  |  sum --S1a-- mid --S1b-- out               |
  Iin ------------------>+--+         S2 to vref    |                 |
                         |  +---------- Cf ---------+                 |
                         |  +-- range --+-- Crange -+  park across    |      kerint_follower
                         |  |  switch   plate       |  Crange         |
                         |  +-- (-) OTA             |                 |
  vref 1.6 V ----------->+----- (+) folded cascode -+-- out ----------+----> PMOS follower --> aout --> 5 pF ADC
                         |     folding nodes <-- kerint_trimdac       |
                         |                   Cc from out to vss       |
                         +--------------------------------------------+
  ibias --> kerint_bias --> vbp vbpc vbn vbnc to the OTA, trim DAC and follower
  clk rst_n period gap cds --> kerint_seq (vddd) --> reset_on --> kerint_lvlshift_rest_high --> T-switch S1
                                                 --> shunt_on --> kerint_lvlshift_rest_low  --> T-switch S2
                                                 --> hold, first to the ADC
  range10 (vddd) --> kerint_lvlshift_rest_low --> range and park switch gates
```

One cycle is a reset of 128 clock cycles, an integration of max(period,
gap + 1) cycles from the fall of reset_on, and a hold of 32 cycles, followed
by gap cycles before the next reset. With a 10 MHz clock and period 1000 the
integration lasts 100 us.

The sequencer's input cds selects correlated double sampling (CDS). It is
taken on the first clock edge of each reset, so that a change acts from the
next cycle. With cds high the output first rises 32 cycles after the fall of
reset_on, the ADC samples aout at the rising edges of first and of hold, and
the CDS result is aout(first) - aout(hold), integrated over the period less
32 cycles (96.8 us at period 1000). The integration then lasts at least 33
cycles, and hold does not move. The CDS result loses what both samples
share: the reset pedestal, the OTA noise frozen on the summing node when S1a
opens, the offset and the settled part of the integrate-state lag.

## 2 Results

The channel is judged at the four corners below.

| corner | process | vdd (V) | vddd (V) | temperature (C) | passives |
|---|---|---|---|---|---|
| typical | tt | 3.3 | 1.2 | 27 | typical |
| slow | ss | 3.0 | 1.08 | 70 | wcs |
| slow_cold | ss | 3.0 | 1.08 | 0 | wcs |
| fast | ff | 3.6 | 1.32 | 0 | bcs |

The next table gives each row of the specification and each row of the
project's own (stress, the 10 pF range and CDS), with its worst figure at
each corner. doc/results.py writes it (`make datasheet`) from
spec/values.csv of the run of `signoff run signoff/kerint.toml` in the CI
job on a clean clone of commit ebe8a72, which ended with SIGNOFF PASS. Every
later commit changes documents only. In that run kerint_core is simulated
from the netlist that signoff extracts from its drawn layout (wiring
capacitance included), and every other block from its schematic with
junction areas and estimated wire loads. The trim rows run on the extracted
core as well. signoff's spec/table.md and values.csv label every row of
this configuration "schematic", while its notes name only kerint_bias,
kerint_trimdac, kerint_follower and kerint_lvlshift as simulated from their
SPICE netlists, and the cells.spice of each run holds the extracted
kerint_core. The column "simulated" gives what the run folders hold.

<!-- results table: written by doc/results.py from one signoff run; edit the script, not the table -->

| row | limit | typical | slow | slow_cold | fast | simulated | status |
|---|---|---|---|---|---|---|---|
| ota_gain (dB) | at least 70 | 87.3 | 86.4 | 87.6 | 87.5 | extracted core | met |
| reset_phase_margin (deg) | at least 60 | 75 | 74.6 | 73.5 | 75.5 | extracted core | met |
| inl (mV) | at most 2.5 | 0.0382 | 0.0375 | 0.0363 | 0.0918 | extracted core | met |
| full_scale_step_typical (V) | 0.95 to 1.05 | 0.99 |  |  |  | extracted core | met |
| full_scale_step (V) | 0.85 to 1.15 | 0.99 | 0.899 | 0.9 | 1.1 | extracted core | met |
| power (mW) | at most 1.5 | 0.213 |  |  |  | extracted core | met |
| startup (us) | at most 20 | 10.4 | 10.4 | 10.4 | 10.4 | extracted core | met |
| offset_trimmed_27c (mV), worst of 30 samples | at most 0.3 | 0.135 |  |  |  | extracted core | met |
| offset_trimmed_temp (mV), worst of 30 samples | at most 1.2 | 0.206 |  |  |  | extracted core | met |
| offset_trimmed_temp_stretch (mV), worst of 30 samples | at most 0.6 | 0.206 |  |  |  | extracted core | met (stretch) |
| trim_range_margin (codes), worst of 30 samples | at least 4 | 24 |  |  |  | extracted core | met |
| leakage (pA) | at most 1 | 0.00677 | 0.012 | 0.012 | 0.000622 | extracted core | met |
| leakage_stretch (pA) | at most 0.3 | 0.00677 | 0.012 | 0.012 | 0.000622 | extracted core | met (stretch) |
| noise (mV) | at most 0.6 | 0.413 | 0.377 | 0.377 | 0.458 | extracted core | met |
| model_agreement (%FS) | at most 1 | 0.00487 | 0.00607 | 0.00175 | 0.00735 | model and extracted core | met |
| logic_bench | at most 0 | 0 |  |  |  | RTL and model in Icarus | met |
| logic_reset | at most 0 | 0 |  |  |  | RTL and model in Icarus | met |
| flow_violations | at most 0 | 0 |  |  |  | routed sequencer | met |
| flow_setup_slack (ns) | at least 0 | 76.8 |  |  |  | routed sequencer | met |
| flow_hold_slack (ns) | at least 0 | 0.0953 |  |  |  | routed sequencer | met |
| stress_v (V) | at most 3.3 | 2.78 | 2.52 | 2.48 | 3.07 | extracted core | met |
| full_scale_step_10p_typical (V) | 0.95 to 1.05 | 0.996 |  |  |  | extracted core | met |
| full_scale_step_10p (V) | 0.85 to 1.15 | 0.996 | 0.905 | 0.906 | 1.11 | extracted core | met |
| inl_10p (mV) | at most 2.5 | 0.0158 | 0.0496 | 0.0521 | 0.0424 | extracted core | met |
| reset_phase_margin_10p (deg) | at least 60 | 77.6 | 77.9 | 77.3 | 77.6 | extracted core | met |
| integrate_phase_margin_10p (deg) | at least 60 | 86.8 | 87 | 86.6 | 86.7 | extracted core | met |
| leakage_10p (pA) | at most 1 | 0.0822 | 0.0292 | 0.0292 | 0.0169 | extracted core | met |
| noise_10p (mV) | at most 0.6 | 0.135 | 0.129 | 0.129 | 0.141 | extracted core | met |
| cds_noise (mV) | at most 0.3 | 0.227 | 0.212 | 0.212 | 0.246 | extracted core | met |
| cds_zero (mV) | at most 1 | 0.224 | 0.294 | 0.146 | 0.186 | extracted core | met |
| startup_vddd_late (us) | at most 20 | 10.4 | 10.4 | 10.4 | 10.4 | extracted core | met |
| startup_vddd_late_rest | at least 1 | 1 | 1 | 1 | 1 | extracted core | met |
| model_agreement_10p (%FS) | at most 1 | 0.0215 | 0.0203 | 0.0149 | 0.0225 | model and extracted core | met |
| model_agreement_cds (%FS) | at most 1 | 0.0379 | 0.0457 | 0.0313 | 0.0354 | model and extracted core | met |

<!-- end of results table -->

The next table gives the main figures of each mode at each corner from the
run folders of the same run, with kerint_core extracted. The 1 pF figures
come from the channel bench, with the sequencer under d_cosim and cds high,
which reads the single sample at hold and the CDS result from the same
cycles. The 10 pF figures come from the channel_10p bench, whose phases
come from pulse sources through sg13g2_buf_1 at the same timing. The noise
figures are estimates from .noise at 70 C. The pedestal and the zero are
the intercepts of the end-point lines, and the gain errors are taken against
I·T/C with C read from a replica cap_cmim at the corner.

<!-- mode table: written by doc/results.py from one signoff run; edit the script, not the table -->

| mode | figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| 1 pF, single sample | full-scale step (V) | 0.9897 | 0.8987 | 0.9004 | 1.1 |
| 1 pF, single sample | INL (mV) | 0.03821 | 0.03753 | 0.03626 | 0.09179 |
| 1 pF, single sample | pedestal (mV) | 5.307 | 4.654 | 4.36 | 6.211 |
| 1 pF, single sample | gain error (%) | -2.073 | -2.183 | -1.991 | -2.052 |
| 1 pF, single sample | noise at 70 C (mV) | 0.4131 | 0.3769 | 0.3769 | 0.4576 |
| 1 pF, CDS | CDS step at 10 nA (V) | 0.9615 | 0.8744 | 0.8749 | 1.067 |
| 1 pF, CDS | INL (mV) | 0.03363 | 0.03584 | 0.04221 | 0.08247 |
| 1 pF, CDS | zero (cds_zero) (mV) | 0.2244 | 0.2937 | 0.1457 | 0.1863 |
| 1 pF, CDS | gain error (%) | -1.211 | -1.202 | -1.152 | -1.27 |
| 1 pF, CDS | noise at 70 C (mV) | 0.2274 | 0.2119 | 0.2119 | 0.2461 |
| 10 pF, single sample | full-scale step (V) | 0.9962 | 0.9054 | 0.9061 | 1.107 |
| 10 pF, single sample | INL (mV) | 0.01584 | 0.04958 | 0.05205 | 0.04237 |
| 10 pF, single sample | pedestal (mV) | 0.5328 | 0.4426 | 0.4154 | 0.6316 |
| 10 pF, single sample | gain error (%) | -0.9427 | -0.9862 | -0.938 | -0.9415 |
| 10 pF, single sample | noise at 70 C (mV) | 0.1348 | 0.1295 | 0.1295 | 0.1411 |

<!-- end of mode table -->

CDS removes the pedestal and the noise frozen when S1a opens, so its zero is
about 0.2 mV against a pedestal of 4.4 to 6.2 mV, and its noise is the
integrate-state part alone. Its gain error is about -1.2 % against -2.0 to
-2.2 % for the single sample, because the lag of the output behind the ramp
has not fully settled 3.2 us after the reset. In the 10 pF range the noise
gain falls from about 12 to about 2, so the pedestal and the noise fall as
well.

Crange costs the 1 pF range little. The next table compares the 1 pF
figures of the same run with those of the sign-off run before the range
switch (commit 5aaa6b2, the same benches on the extracted core drawn
without Crange). Parked with both plates on out, Crange adds only the
wiring of its plates and of the park switch to the output, 112.5 fF from out
to vss in the extracted core against 50.5 fF before, and 16.4 fF from its
plate to vss, beside the 8 pF of Cc. The plate also couples 3.0 fF to the
summing node, and the effective capacitance from sum to out rises from about
5.4 to 7.0 fF, which accounts for most of the 0.17 % added to the gain
error.

| figure, 1 pF range | run | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| reset_phase_margin (deg) | before | 75.0 | 74.6 | 73.5 | 75.5 |
| | with Crange | 75.0 | 74.6 | 73.5 | 75.5 |
| noise at 70 C (mV) | before | 0.414 | 0.378 | 0.378 | 0.459 |
| | with Crange | 0.413 | 0.377 | 0.377 | 0.458 |
| pedestal_mv (mV) | before | 5.29 | 4.64 | 4.35 | 6.20 |
| | with Crange | 5.31 | 4.65 | 4.36 | 6.21 |
| gain_error_pct (%) | before | -1.90 | -2.03 | -1.84 | -1.87 |
| | with Crange | -2.07 | -2.18 | -1.99 | -2.05 |
| inl (mV) | before | 0.0399 | 0.0325 | 0.0341 | 0.0929 |
| | with Crange | 0.0382 | 0.0375 | 0.0363 | 0.0918 |

The trim rows run 30 mismatch samples at the typical corner, each searched at
27 C and held at 0 and 70 C. Every input-pair finger of the extracted core
is its own device with no m=, and one trim code moves the offset by about
0.26 mV. The leak and noise benches run at 70 C at the process and supply of
each corner, so slow and slow_cold give the same figure. The leak bench
reads back an injected 0.5 pA within 20 % in either range, so it resolves
0.1 pA at 10 pF as well. The stress bench reads every device of the channel
from ngspice's expanded netlist and prints the largest |VGS| or |VGD| over a
power-up with vddd 10 us late, a full-scale cycle and a cycle at twice full
scale that rails the OTA output, once in each range (10 and 20 nA at 1 pF,
100 and 200 nA at 10 pF). No device is shorter than its rated length. The
startup bench ramps vdd with vddd 50 us late as well, and the row
startup_vddd_late_rest checks that S1 stays closed, S2 open, the range
switch open and Crange parked while vddd is absent.

The drawn core has its own configuration, signoff/kerint_core.toml. Its run
of `signoff run signoff/kerint_core.toml` on this tree gives zero errors in
the kit's KLayout DRC deck, an LVS match, an area of 22859 um2 (262.9 by
87.0 um, 15034 um2 before Crange), 459 fF of extracted wiring capacitance,
and the OTA gain from the extracted netlist below. The project's own
measurement of LU.b and of the wide-line spaces (`make rules`) finds no
violation on the same GDS.

| corner | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| ota_gain (dB), extracted | 87.3 | 86.4 | 87.6 | 87.5 |

The layout picture below is drawn from the GDS by doc/layout_png.py. The
input pair sits in the middle of the left part in two rows, with the NMOS
sinks and cascodes below it and the tail, the PMOS cascodes and the mirror
tops above it. The T-switch sits in its own n-well to the right of the pair,
and the range switch above it in an n-well of its own on vref. The 6 by 3
MIM array on the right holds Cf at the left end of its middle row, the nine
units of Crange in the rest of the two upper rows, and the eight units of Cc
in the bottom row and at the right end of the upper rows.

![kerint_core layout](doc/kerint_core_layout.png)

The channel bench (benches/channel.sp) runs one reset-integrate-hold cycle at
each of seven currents with the sequencer under d_cosim. The next table gives
its steps at the typical corner from the same run.

| current (nA) | 0.5 | 1 | 2 | 4 | 6 | 8 | 10 |
|---|---|---|---|---|---|---|---|
| I·T/Cf (V) | 0.050 | 0.100 | 0.200 | 0.400 | 0.600 | 0.800 | 1.000 |
| step at aout (V) | 0.0545 | 0.1037 | 0.2022 | 0.3991 | 0.5960 | 0.7928 | 0.9897 |
| CDS result (V) | 0.0483 | 0.0963 | 0.1925 | 0.3847 | 0.5770 | 0.7692 | 0.9615 |

The channel_10p bench runs the same cycles at ten times the currents in the
10 pF range. Its steps at the typical corner in the same run are given
below.

| current (nA) | 5 | 10 | 20 | 40 | 60 | 80 | 100 |
|---|---|---|---|---|---|---|---|
| I·T/(Cf + Crange) (V) | 0.050 | 0.100 | 0.200 | 0.400 | 0.600 | 0.800 | 1.000 |
| step at aout (V) | 0.0503 | 0.1001 | 0.1997 | 0.3988 | 0.5980 | 0.7971 | 0.9962 |

The channel model (model/kerint_model.sv) takes every parameter from short
block simulations of the model bench at the same corner: the follower's
curve, the swing limit and the leakage from DC sweeps, the offset against
trim code and temperature from operating points, the pedestal from a 0 nA
cycle, Cf, the lag and the recovery from a ramp of 50 us, and the noise
terms from the noise bench's deck, each in both ranges. Its integrate-state
noise is weighted for the interval over which a result is read, the period
for one sample and the period less 32 cycles between first and hold. It then
runs, at trim code 40 in Icarus, a 5 nA, 100 us cycle at 1 pF, read at hold
and as the CDS result, and a 50 nA, 100 us cycle at 10 pF, and the
transistors run the same cycles. In the same run they agree within 0.0018 to 0.0074 %
of full scale at hold, 0.031 to 0.046 % as the CDS result and 0.015 to 0.022 % at
10 pF. The logic bench made 2,023,257 checks of kerint_seq around the model
with no failure, with cds changed in every phase, the reset test found no
unknown output, and the stock OpenROAD flow routed the grown sequencer with
no violation and a worst slack of 76.8 ns (setup) and 0.095 ns (hold)
over its slow and fast corners with a 5 % derate. All five planted faults of
the channel configuration were caught. doc/datasheet.rst gives these figures
with the model's parameters at each corner, and doc/records_linearity.rst and
doc/records_noise.rst give the long records through the model.

Before the corners were counted as closed, each block's shortest bench and
both channel benches ran once at four crossings of the specification's
ranges (slow and cold, fast and hot at 3.0 V, ss devices with bcs passives,
and ff devices with wcs passives), in both ranges. Every row holds there,
the deepest swing (ss, 3.0 V, 70 C, bcs) gives an INL of 0.055 mV at 1 pF,
and no block needed a repair. The stress bench at 10 pF needed a smaller
time step at fast and hot (doc/failures.rst 4.8). doc/crossings.rst gives
the figures and the command that made them.

## 3 Set-up

The project needs ngspice 45, Icarus Verilog, Magic 8.3, netgen, KLayout,
OpenROAD and Yosys, OpenROAD-flow-scripts under $FLOW_HOME, the IHP SG13G2
kit under $PDK_ROOT, python3 with venv, GNU make and the sign-off command
`signoff`. `signoff` is the project's sign-off and is part
of the machine image. The last line of its run is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending. The Python packages (numpy, pytest,
matplotlib and klayout) are installed into build/venv from PyPI.

Two commands do all the set-up on a fresh machine. The first draws the core
and runs the channel at the typical corner, and the second builds the gm/ID
tables and the sequencer and passes the tests.

    make channel
    make test

On a fresh clone of commit 9af8dbf with an empty HOME, `make channel` ran
for 15 min 7 s. It creates the Python environment, compiles the sequencer,
draws the core, and then runs `signoff sim` of the channel bench, which extracts the core and simulates
seven cycles with the sequencer under d_cosim. Nothing is printed during
the simulation. At the end signoff prints the bench's measures and its
verdict on each row that the bench serves, and the target prints the
figures of the measurement script: the INL, pedestal, gain error,
full-scale step and power of the single sample, the CDS step, INL, zero and
gain error, the seven steps and the CPU time. `make test` then ran for
51 s, building the gm/ID tables and then the tests, and prints pytest's dots
and its closing count.

`make signoff` runs the whole sign-off of the channel in about 20 minutes on
8 cores, and `make bench BENCH=noise CORNER=fast` runs one bench at one
corner, from about 10 s (reset_loop, integrate_loop, noise) to about 2
minutes (channel_10p) and 16 minutes (channel). `make layout` draws
kerint_core and the five leaves (kerint_bias, kerint_trimdac,
kerint_follower, kerint_lvlshift_rest_high and kerint_lvlshift_rest_low),
each into build/gds/CELL.gds, with Magic and the kit's device generators in
about 4 seconds. `make rules` measures LU.b and the wide-line spaces on every
drawn GDS with layout/rules.py, and `make layout_png` draws
doc/kerint_core_layout.png and doc/kerint_leaves_layout.png from them with
KLayout. `make -k -j4 crossings`
runs the benches at the crossings of doc/crossings.rst, outside CI, in
about 25 minutes. `make flow` takes the sequencer through the stock OpenROAD
flow in $FLOW_HOME into build/flow in about 2.5 minutes, and prints its
routing violations and its worst setup and hold slack over the slow and fast
corners. `make -j4 records` runs the model bench at each corner for its
parameter file and then the long records through the model, outside CI,
into doc/records_linearity.rst and doc/records_noise.rst, in about
6 minutes. After `make signoff`, `make datasheet` draws the datasheet's
plots from the run folders and writes the results tables of
doc/datasheet.rst and of this README.

.ci/run is the CI job. It installs what it uses, builds from source, runs
`make test` and `make rules`, runs `signoff run` on each configuration in
signoff/ at the same time and prints signoff/pending.

## 4 Run time

The channel bench is the longest run. In the CI job (.ci/run) on a clean
clone of commit ebe8a72 with an empty HOME, its CPU time, printed as the
figure cpu_s, was 956 s at typical, 958 s at slow, 1033 s at slow_cold and
940 s at fast, with the extracted core and eight jobs, so the bench keeps its
10 MHz clock. The channel_10p bench took 139, 140, 158 and 142 s of CPU at
the same corners. `signoff run signoff/kerint.toml` judged its rows in
1036 s and its five planted faults in 150 s, and the drawn core's own
configuration ran at the same time with two jobs and was over within a
minute. The whole CI job took 1257 s of wall time, from the creation of the
Python environment to the printed pending list. 415 tests passed, both
configurations ended with SIGNOFF PASS, and its values.csv is identical to
those of the CI run of 2bc5c54 and of the sign-off run made while the
documents were written.

## 5 Folders

The table lists the folders of the project.

| folder | contents |
|---|---|
| cells | one SPICE subcircuit for each block, the two level shifter cells and the channel top |
| layout | one Magic script for each drawn cell, the procedures that they share (procs.tcl, lvlshift.tcl), and the rule script |
| crossings | the configuration of the crossings and the generator of their table |
| design/gmid | sg13_hv gm/ID tables built in ngspice, the lookup and the OTA sizing |
| design | the generator of doc/design_record.rst |
| rtl | the sequencer kerint_seq |
| model | the real-number channel model and its long records |
| tb | the d_cosim wrapper of the sequencer, the model's cycle bench, the logic bench and the reset test |
| flow | the stock OpenROAD flow of the sequencer and its timing |
| benches | ngspice decks and their measurement scripts |
| signoff | sign-off configuration, locked limits and the pending list |
| tests | tests of the lookup and of every measurement script, with their cases and planted faults |
| doc | datasheet, design record, design review, crossings, records, design failures, plots and their scripts |
