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
job on a clean clone of commit 0c630f4, which ended with SIGNOFF PASS.
Later commits change documents, comments, the LEF cover script's reading
of the LEF and simplifications of the layout scripts that leave the GDS and
the LEF unchanged, and the CI run of commit 3a63cf9 gave the same values. In that run every drawn
block, kerint_core, kerint_bias, kerint_trimdac, kerint_follower and both
level shifter cells, is simulated from the netlist that signoff extracts from its
layout, wiring capacitance included. Only the wiring between the blocks is
estimated, by the kit's cparasitic loads in cells/kerint_wires.spice, each
at least the top-level capacitance of its net in the drawn macro's
extraction (section 6). The trim rows and the model run on the
same extracted blocks. The column "simulated" gives what the cells.spice of
each run folder holds. signoff's values.csv labels the rows of the channel
and channel_10p benches "schematic", and its spec/table.md "met on the
schematic", because those decks also hold the kit's sg13g2_buf_1, which
signoff notes as simulated from its SPICE netlist with no layout extracted.
These buffers drive the sequencer's outputs into the channel, and in
channel_10p the phases. The other rows are labelled "configured".

<!-- results table: written by doc/results.py from one signoff run; edit the script, not the table -->

| row | limit | typical | slow | slow_cold | fast | simulated | status |
|---|---|---|---|---|---|---|---|
| ota_gain (dB) | at least 70 | 87.3 | 86.4 | 87.6 | 87.5 | extracted | met |
| reset_phase_margin (deg) | at least 60 | 75 | 74.7 | 73.6 | 75.5 | extracted | met |
| inl (mV) | at most 2.5 | 0.0387 | 0.0417 | 0.0389 | 0.0857 | extracted | met |
| full_scale_step_typical (V) | 0.95 to 1.05 | 0.99 |  |  |  | extracted | met |
| full_scale_step (V) | 0.85 to 1.15 | 0.99 | 0.899 | 0.9 | 1.1 | extracted | met |
| power (mW) | at most 1.5 | 0.213 |  |  |  | extracted | met |
| startup (us) | at most 20 | 10.4 | 10.4 | 10.4 | 10.4 | extracted | met |
| offset_trimmed_27c (mV), worst of 30 samples | at most 0.3 | 0.124 |  |  |  | extracted | met |
| offset_trimmed_temp (mV), worst of 30 samples | at most 1.2 | 0.221 |  |  |  | extracted | met |
| offset_trimmed_temp_stretch (mV), worst of 30 samples | at most 0.6 | 0.221 |  |  |  | extracted | met (stretch) |
| trim_range_margin (codes), worst of 30 samples | at least 4 | 26 |  |  |  | extracted | met |
| leakage (pA) | at most 1 | 0.0102 | 0.0112 | 0.0112 | 0.00291 | extracted | met |
| leakage_stretch (pA) | at most 0.3 | 0.0102 | 0.0112 | 0.0112 | 0.00291 | extracted | met (stretch) |
| noise (mV) | at most 0.6 | 0.412 | 0.375 | 0.375 | 0.456 | extracted | met |
| model_agreement (%FS) | at most 1 | 0.0056 | 0.00475 | 0.00415 | 0.00664 | model and extracted blocks | met |
| logic_bench | at most 0 | 0 |  |  |  | RTL and model in Icarus | met |
| logic_reset | at most 0 | 0 |  |  |  | RTL and model in Icarus | met |
| flow_violations | at most 0 | 0 |  |  |  | routed sequencer | met |
| flow_setup_slack (ns) | at least 0 | 76.8 |  |  |  | routed sequencer | met |
| flow_hold_slack (ns) | at least 0 | 0.0953 |  |  |  | routed sequencer | met |
| stress_v (V) | at most 3.3 | 2.88 | 2.62 | 2.59 | 3.16 | extracted | met |
| full_scale_step_10p_typical (V) | 0.95 to 1.05 | 0.996 |  |  |  | extracted | met |
| full_scale_step_10p (V) | 0.85 to 1.15 | 0.996 | 0.905 | 0.906 | 1.11 | extracted | met |
| inl_10p (mV) | at most 2.5 | 0.0164 | 0.0497 | 0.0518 | 0.0427 | extracted | met |
| reset_phase_margin_10p (deg) | at least 60 | 77.7 | 77.9 | 77.3 | 77.5 | extracted | met |
| integrate_phase_margin_10p (deg) | at least 60 | 86.8 | 87 | 86.6 | 86.6 | extracted | met |
| leakage_10p (pA) | at most 1 | 0.0877 | 0.029 | 0.029 | 0.0198 | extracted | met |
| noise_10p (mV) | at most 0.6 | 0.131 | 0.126 | 0.126 | 0.138 | extracted | met |
| cds_noise (mV) | at most 0.3 | 0.225 | 0.209 | 0.209 | 0.243 | extracted | met |
| cds_zero (mV) | at most 1 | 0.236 | 0.31 | 0.155 | 0.196 | extracted | met |
| startup_vddd_late (us) | at most 20 | 10.4 | 10.4 | 10.4 | 10.4 | extracted | met |
| startup_vddd_late_rest | at least 1 | 1 | 1 | 1 | 1 | extracted | met |
| model_agreement_10p (%FS) | at most 1 | 0.0215 | 0.0197 | 0.0144 | 0.0217 | model and extracted blocks | met |
| model_agreement_cds (%FS) | at most 1 | 0.0388 | 0.0471 | 0.032 | 0.0361 | model and extracted blocks | met |

<!-- end of results table -->

The next table gives the main figures of each mode at each corner from the
run folders of the same run, with every block extracted. The 1 pF figures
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
| 1 pF, single sample | full-scale step (V) | 0.9896 | 0.8986 | 0.9003 | 1.1 |
| 1 pF, single sample | INL (mV) | 0.03874 | 0.04174 | 0.03895 | 0.08574 |
| 1 pF, single sample | pedestal (mV) | 5.354 | 4.702 | 4.389 | 6.273 |
| 1 pF, single sample | gain error (%) | -2.085 | -2.2 | -2.004 | -2.064 |
| 1 pF, single sample | noise at 70 C (mV) | 0.4118 | 0.3755 | 0.3755 | 0.4564 |
| 1 pF, CDS | CDS step at 10 nA (V) | 0.9614 | 0.8744 | 0.8749 | 1.067 |
| 1 pF, CDS | INL (mV) | 0.03695 | 0.03605 | 0.03937 | 0.08547 |
| 1 pF, CDS | zero (cds_zero) (mV) | 0.2356 | 0.3104 | 0.1549 | 0.1963 |
| 1 pF, CDS | gain error (%) | -1.213 | -1.205 | -1.154 | -1.271 |
| 1 pF, CDS | noise at 70 C (mV) | 0.2247 | 0.2093 | 0.2093 | 0.2434 |
| 10 pF, single sample | full-scale step (V) | 0.9962 | 0.9054 | 0.906 | 1.107 |
| 10 pF, single sample | INL (mV) | 0.01637 | 0.04968 | 0.05184 | 0.04268 |
| 10 pF, single sample | pedestal (mV) | 0.5372 | 0.4465 | 0.4147 | 0.6358 |
| 10 pF, single sample | gain error (%) | -0.9454 | -0.9903 | -0.9409 | -0.9437 |
| 10 pF, single sample | noise at 70 C (mV) | 0.1313 | 0.126 | 0.126 | 0.1375 |

<!-- end of mode table -->

CDS removes the pedestal and the noise frozen when S1a opens, so its zero is
about 0.2 mV against a pedestal of 4.4 to 6.3 mV, and its noise is the
integrate-state part alone. Its gain error is about -1.2 % against -2.0 to
-2.2 % for the single sample, because the lag of the output behind the ramp
has not fully settled 3.2 us after the reset. In the 10 pF range the noise
gain falls from about 12 to about 2, so the pedestal and the noise fall as
well.

Crange costs the 1 pF range little. The next table compares the 1 pF
figures of the CI run of commit ebe8a72, where the core was extracted and
the other blocks were simulated from their schematics, with those of the
sign-off run before the range switch (commit 5aaa6b2, the same benches on
the extracted core drawn without Crange). Parked with both plates on out, Crange adds only the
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
27 C and held at 0 and 70 C. The search over the 64 codes is one DC sweep,
so that each code starts from the solution of the last. Every unit of the
extracted blocks is its own device with no m=: the input-pair fingers of
the core, the 30 devices of the bias block, and the 200 unit devices of the
trim DAC (80 in the diode, 32, 16, 8, 4, 2 and 1 in the bits, one fixed unit
and 56 dummies), so each unit draws its own mismatch. The next table
compares the trim figures of the 30 samples with every block extracted,
from the same run, with those of `signoff sim signoff/kerint.toml trim
--corner typical --samples 30` at commit b6ae034, where only the core was
extracted. The spread of the code step is the same within 5 %, where a bit
whose units shared one draw would widen it by up to the square root of 32.
The untrimmed offset is drawn anew for the new devices of the extracted
leaves, so its spread changes from one set of samples to the other.

| figure over 30 samples at typical | extracted core, other blocks schematic | every block extracted |
|---|---|---|
| untrimmed offset (mV) | -0.94 to 1.87, sigma 0.744 | -1.29 to 1.18, sigma 0.649 |
| code step (mV) | -0.286 to -0.245, sigma 0.0084 | -0.277 to -0.240, sigma 0.0088 |
| DNL of the code steps (LSB) | at most 0.272 | at most 0.328 |
| trimmed offset at 27 C (mV) | at most 0.135 | at most 0.124 |
| trimmed offset over 0 to 70 C (mV) | at most 0.206 | at most 0.221 |
| trim range margin (codes) | at least 24 | at least 26 |

The leak and noise benches run at 70 C at the process and supply of each
corner, so slow and slow_cold give the same figure. The leak bench reads
back an injected 0.5 pA within 20 % in either range, so it resolves about
0.1 pA. The 1 pF figures, 0.0009 to 0.012 pA, lie far below that
resolution. leakage_10p reads 0.018 to 0.085 pA, also below it, so the
10 pF figure is bounded by the bench's 0.1 pA resolution and is not
measured below it. The stress bench reads every device of the channel from
ngspice's expanded netlist and prints the largest |VGS| or |VGD| over a
power-up with vddd 10 us late, a full-scale cycle and a cycle at twice full
scale that rails the OTA output, once in each range (10 and 20 nA at 1 pF,
100 and 200 nA at 10 pF). No device is shorter than its rated length. The
startup bench ramps vdd with vddd 50 us late as well, and the row
startup_vddd_late_rest checks that S1 stays closed, S2 open, the range
switch open and Crange parked while vddd is absent.

Each drawn cell has its own configuration in signoff/, kind analog, with
DRC by the kit's KLayout deck, LVS by Magic and netgen, extraction, and one
row that judges the cell alone, loaded by what it drives, at the four
corners or, for the trim DAC, over 30 mismatch samples at typical. The bias block's row, bias_copy_error_pct, takes the worst current
of replicas of the stages that it feeds against their design values, the
trim DAC's row, dac_dnl_lsb, the DNL over the 64 codes in every one of 30
mismatch samples, the follower's row, follower_gain, the gain from 0.44 to
1.6 V into the 5 pF ADC load, and each shifter's row, shifter_delay_ns, its
delay into the switch gates that it drives. The next table is written by
doc/results.py from the run of `signoff run` on each cell's configuration
in the same CI job, each of which ended with SIGNOFF PASS. LVS devices are
counted after netgen has combined parallel devices. The channel uses the
shifter that rests low twice, for shunt_on and range10, so its blocks cover
1327 um2 more than the total. The project's own measurement of LU.b and of
the wide-line spaces (`make rules`) finds no violation on any drawn GDS.

<!-- drawn table: written by doc/results.py from the drawn cells' signoff runs; edit the script, not the table -->

| cell | area (um2) | wiring (fF) | LVS devices | DRC | row | limit | typical | slow | slow_cold | fast | simulated | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| kerint_core | 22859 | 459 | 34 | pass | ota_gain (dB) | at least 70 | 87.3 | 86.4 | 87.6 | 87.5 | extracted | PASS |
| kerint_bias | 3431 | 187 | 16 | pass | bias_copy_error_pct (%) | at most 10 | 1.79 | 1.68 | 1.4 | 1.86 | extracted | PASS |
| kerint_trimdac | 12567 | 1624 | 30 | pass | dac_dnl_lsb (LSB), worst of 30 samples | at most 0.5 | 0.35 |  |  |  | extracted | PASS |
| kerint_follower | 408 | 17 | 2 | pass | follower_gain | at least 0.97 | 0.995 | 0.994 | 0.995 | 0.995 | extracted | PASS |
| kerint_lvlshift_rest_high | 1327 | 46 | 19 | pass | shifter_delay_ns (ns) | at most 50 | 13.1 | 28.8 | 28.9 | 7.4 | extracted | PASS |
| kerint_lvlshift_rest_low | 1327 | 46 | 19 | pass | shifter_delay_ns (ns) | at most 50 | 13.9 | 30.9 | 30.4 | 7.87 | extracted | PASS |
| all drawn cells | 41920 | 2378 | 120 |  |  |  |  |  |  |  |  |  |

<!-- end of drawn table -->

The layout pictures below are drawn from the GDS files by doc/layout_png.py.
In the core, the input pair sits in the middle of the left part in two
rows, with the NMOS sinks and cascodes below it and the tail, the PMOS
cascodes and the mirror tops above it. The T-switch sits in its own n-well
to the right of the pair, and the range switch above it in an n-well of its
own on vref. The 6 by 3 MIM array on the right holds Cf at the left end of
its middle row, the nine units of Crange in the rest of the two upper rows,
and the eight units of Cc in the bottom row and at the right end of the
upper rows.

![kerint_core layout](doc/kerint_core_layout.png)

The second picture shows the five leaves at one scale. The trim DAC's 144
units and their ring of dummies fill an array of 10 by 20 units, with the
bits of 32, 16 and 8 units about its centre, the reference devices and the
steering columns below its right end. The bias block holds its NMOS rows
below a PMOS row pair in one n-well, each reference unit between its mirror
units with dummies at the row ends. The follower and its current source
stand in one row, and each shifter has its latch and input pair mirrored
about one axis, with the decoupling capacitor at its right.

![kerint leaves layout](doc/kerint_leaves_layout.png)

The channel bench (benches/channel.sp) runs one reset-integrate-hold cycle at
each of seven currents with the sequencer under d_cosim. The next table gives
its steps at the typical corner from the same run.

| current (nA) | 0.5 | 1 | 2 | 4 | 6 | 8 | 10 |
|---|---|---|---|---|---|---|---|
| I·T/Cf (V) | 0.050 | 0.100 | 0.200 | 0.400 | 0.600 | 0.800 | 1.000 |
| step at aout (V) | 0.0546 | 0.1038 | 0.2022 | 0.3991 | 0.5959 | 0.7928 | 0.9896 |
| CDS result (V) | 0.0483 | 0.0964 | 0.1925 | 0.3847 | 0.5770 | 0.7692 | 0.9614 |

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
transistors run the same cycles. In the same run they agree within 0.0042
to 0.0066 % of full scale at hold, 0.032 to 0.047 % as the CDS result and
0.014 to 0.022 % at 10 pF. The logic bench made 2,023,257 checks of kerint_seq around the model
with no failure, with cds changed in every phase, the reset test found no
unknown output, and the stock OpenROAD flow routed the grown sequencer with
no violation and a worst slack of 76.8 ns (setup) and 0.095 ns (hold)
over its slow and fast corners with a 5 % derate. All five planted faults of
the channel configuration were caught, and the layout faults of the core and
of the bias block were caught by LVS in their own configurations.
doc/datasheet.rst gives these figures with the model's parameters at each
corner, and doc/records_linearity.rst and doc/records_noise.rst give the
long records through the model, from a run made before the leaves were
drawn.

Before the corners were counted as closed, and before the leaves were
drawn, each block's shortest bench and both channel benches ran once at
four crossings of the specification's ranges (slow and cold, fast and hot at 3.0 V, ss devices with bcs passives,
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

Two commands do all the set-up on a fresh machine. The first draws every
cell and runs the channel at the typical corner, and the second builds the
gm/ID tables and the sequencer and passes the tests.

    make channel
    make test

On a fresh clone of commit 4791964 with an empty HOME, `make channel` ran
for 3 min 25 s. It creates the Python environment, compiles the sequencer,
draws the core and the five leaves, and then runs `signoff sim` of the
channel bench, which extracts every drawn cell and simulates seven cycles
with the sequencer under d_cosim. Nothing is printed during the
simulation. At the end signoff prints the bench's measures and its verdict
on each row that the bench serves, and the target prints the figures of the
measurement script: the INL, pedestal, gain error, full-scale step and
power of the single sample, the CDS step, INL, zero and gain error, the
seven steps and the CPU time. `make test` then ran for 54 s, building
the gm/ID tables and then the tests, and prints pytest's dots and its
closing count.

`make signoff` runs the whole sign-off of the channel in about 21 minutes
on 8 cores, and `make signoff_cells` runs the configurations of the
six drawn cells one after another in about 2 minutes. `make signoff_macro`
runs the configuration of the channel macro with four jobs in about
2 min 15 s, most of it three cycles of the extracted macro at each corner.
`make bench
BENCH=noise CORNER=fast` runs one bench at one corner, from about 10 s
(reset_loop, integrate_loop, noise) to about 3 minutes (channel, 179 s of
CPU in the run of `make channel` above) and 6 minutes (channel_10p, 312 to
330 s of CPU in the CI run). `make layout` draws kerint_core and the five
leaves (kerint_bias, kerint_trimdac, kerint_follower,
kerint_lvlshift_rest_high and kerint_lvlshift_rest_low), each into
build/gds/CELL.gds, with Magic and the kit's device generators in about
4 seconds. `make macro` then draws the channel as one macro from them into
build/gds/kerint.gds with layout/kerint.tcl and writes its LEF abstract
build/lef/kerint.lef with layout/kerint_lef.tcl, in about 4 seconds more.
`make rules` measures LU.b and the wide-line spaces on every drawn GDS and
on the macro's, and each leaf's metal-only vss strap on the macro, with
layout/rules.py, and checks the LEF's cover with layout/lef_cover.py.
`make layout_png` draws doc/kerint_core_layout.png,
doc/kerint_leaves_layout.png and doc/kerint_macro_layout.png from them with
KLayout. `make -k -j4 crossings` runs the benches at the crossings of
doc/crossings.rst, outside CI, in about 25 minutes (a time measured before
the leaves were drawn). `make flow` takes the sequencer through the stock
OpenROAD flow in $FLOW_HOME into build/flow in about 2.5 minutes, and
prints its routing violations and its worst setup and hold slack over the
slow and fast corners. `make -j4 records` runs the model bench at each
corner for its parameter file and then the long records through the model,
outside CI, into doc/records_linearity.rst and doc/records_noise.rst, in
about 6 minutes (also measured before the leaves were drawn). After `make
signoff` and `make signoff_cells`, `make datasheet` draws the datasheet's
plots from the run folders and writes the results tables of
doc/datasheet.rst and of this README.

.ci/run is the CI job. It installs what it uses, builds from source, runs
`make test` and `make rules`, runs `signoff run` on each configuration in
signoff/ at the same time and prints signoff/pending.

## 4 Run time

The channel bench was the longest run, and two changes cut it. ngspice
sets trtol to 1 for the whole circuit whenever an XSPICE device is present,
so every deck with one sets xtrtol to 7 before its analysis. The 10 MHz
clock of the sequencer is made inside the d_cosim wrapper, so no analog
clock source and bridge hold the time step short, and the sequencer's
outputs still reach the channel through the bridges and the kit's buffers.
The outputs leave the wrapper 1 ns after the clock edge (doc/failures.rst
4.10). In the CI run of commit ebe8a72, before these changes, the bench took
940 to 1033 s of CPU a corner on the extracted core and the schematic
leaves. On the same leaves after them, in `signoff sim` of the channel at
each corner, it took 86 to 104 s, and every step stayed within 0.034 mV of
the older bench. The trim search became one DC sweep over the codes
(doc/failures.rst 4.11), which cut each of its 30 samples from about 131 s
to about 20 s of CPU, in runs of the 30 samples' decks by hand, with the
same figures.

In the CI job (.ci/run) on a clean clone of commit 0c630f4 with an empty
HOME, with every leaf extracted, the channel bench's CPU time, printed as
the figure cpu_s, was 326 s at typical, 319 s at slow, 340 s at
slow_cold and 328 s at fast, against 203 s at typical in a `signoff sim` of
the bench alone on the same machine, so that eight jobs on eight cores
stretch each one's CPU time by about 60 %. The channel_10p bench took 366,
369, 388 and 378 s at the same corners. channel_10p holds its step to
10 ns (doc/failures.rst 4.7). The channel configuration ran with eight
jobs, and the core, leaf and macro configurations ran beside it. The trim
DAC's configuration, whose row runs 30 mismatch samples, and the macro's,
each with two jobs, were over within about 7 minutes, and the others within
1.5 minutes. The macro's bench took 156 to 191 s a corner for its three
cycles, against 93 to 104 s with four jobs and nothing beside them.
`signoff run signoff/kerint.toml` judged its rows in 1182 s and its five
planted faults in 382 s, and its run is the longest path of the job. The
whole CI job took 1662 s of wall time, from the creation of the Python
environment to the printed pending list, with 542 tests passed and every
configuration ending with SIGNOFF PASS. The CI job on a clean clone of
commit 9841485, whose code differs only in the LEF cover script's reading,
took 1530 s of wall time, with the channel's rows judged in 1096 s and its
faults in 341 s, 542 tests passed, every configuration ending with SIGNOFF
PASS and the values.csv of every configuration identical to that of the
run of 0c630f4. The CI job on a clean clone of commit 3a63cf9, after
simplifications of the layout scripts and of the LEF cover script, took
1459 s with the same outcome and identical values.csv files.

## 5 Folders

The table lists the folders of the project.

| folder | contents |
|---|---|
| cells | one SPICE subcircuit for each block, the two level shifter cells, the channel top and its estimated wire loads |
| layout | one Magic script for each drawn cell and for the macro, the procedures that they share (procs.tcl, lvlshift.tcl), the LEF script, the rule script, the LEF cover check and the wiring script |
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

## 6 The channel as one macro

layout/kerint.tcl draws the channel as one macro, kerint, of 313.9 by
138.5 um, 43,485 um2, from the six drawn cells (the shifter that rests low
twice) placed as subcells and joined by straight straps of the procedures in
layout/procs.tcl. The leaves alone cover 43,246 um2, so the macro's box is
1.006 times their sum, within the architecture's 45,000 um2. The bias block
and the core fill the lower row. The trim DAC, whose pin tail hangs over the
bias block, the three shifters and the follower fill the upper row. iin
enters on the south edge and reaches the core's summing node on a Metal4
strap of 37 um between two vref straps, over vref on Metal3. The
shifters, every vddd-level pin, the trim pins and aout lie on the north
edge. The switch-gate lines leave the core's pocket on Metal5 across out's
Metal4 strap and run between the core and the shifters, so that none
crosses sum, the plate of Crange or the MIM array. vss is a comb of
TopMetal2 that shields the MIM array and the iin strap and takes each
leaf's vss through a via stack of its own, and vss is the only net that taps
the substrate. A row of substrate ties separates the shifters from the
core. The picture is drawn from the GDS by doc/layout_png.py.

![kerint macro layout](doc/kerint_macro_layout.png)

The table lists the pins, each labelled on its metal at the macro's edge in
the top cell, in the channel's port order. build/lef/kerint.lef, Magic's
abstract, is of CLASS BLOCK, gives each pin as its labelled square and
holds one obstruction over the whole macro on every routing layer from
Metal1 to TopMetal2.

| pin | edge | metal | function |
|---|---|---|---|
| vdd | north | TopMetal1 | analog supply |
| vddd | north | Metal3 | logic supply of the level-shifter inputs |
| vss | south | TopMetal2 | ground, the only net that taps the substrate |
| iin | south | Metal4 | sensor current into the summing node |
| vref | south | Metal3 | 1.6 V reference and the guard of iin |
| ibias | south | Metal4 | 5 uA bias current |
| t0 to t5 | north | Metal4 | trim code |
| range10 | north | Metal2 | range select at vddd levels |
| reset_on | north | Metal2 | reset phase at vddd levels |
| shunt_on | north | Metal2 | S2 phase at vddd levels |
| aout | north | Metal3 | output into the ADC |

signoff/kerint_macro.toml lists the cell kerint alone with its layout,
schematic files and LEF, so that drc, lvs, pex and lef run on the whole
channel. Its row macro_full_scale_step comes from benches/macro_step.sp,
which instantiates the extracted macro by name, drives the phases by pulse
edges through the kit's buffer and runs three cycles of 0.5, 5 and 10 nA in
the 1 pF range. In the run of `signoff run signoff/kerint_macro.toml` in
the CI job on a clean clone of commit 0c630f4, which ended with SIGNOFF
PASS, the full-scale step was 0.990 V at typical, 0.899 V at slow, 0.900 V
at slow_cold and 1.100 V at fast, the three-point linearity -0.035 to
0.072 mV, the pedestal 4.4 to 6.4 mV and the CDS result at 10 nA 0.874 to
1.067 V, all from the extracted macro. The three cycles took 93 to 104 s of
CPU a corner, about 31 to 35 s a cycle, in a run of `make signoff_macro`
with nothing beside it, whose figures equal the CI run's. Both planted
faults of the macro were caught, macro_strap_on_neighbour by the macro's
LVS and macro_vss_strap_dropped by the metal-only vss check of `make
rules`.

The channel's own configuration still builds the channel from the separate
leaves, with estimated top-level wire loads in cells/kerint_wires.spice,
which the channel top and every deck built from leaves instantiate.
signoff's LVS fails the kit's cparasitic as an ideal element, so the
macro's configuration reads an empty kerint_wires
(cells/kerint_wires_drawn.spice) and simulates its extraction instead.
layout/wiring.py takes each net's top-level capacitance from the top cell's
own Magic extraction, and a goal holds the largest ratio to its estimate to
at most 1. The table gives both for each net from the same run. out carries
the TopMetal2 shield over the Cc array, whose top plates are on out, and
the gate lines are the longest straps.

| net | extracted (fF) | estimate (fF) | ratio |
|---|---|---|---|
| iin | 20.7 | 30 | 0.69 |
| out | 96.4 | 120 | 0.80 |
| aout | 2.6 | 50 | 0.05 |
| vbp | 17.7 | 60 | 0.30 |
| vbpc | 8.5 | 40 | 0.21 |
| vbn | 3.7 | 30 | 0.12 |
| vbnc | 2.7 | 30 | 0.09 |
| foldp | 3.5 | 20 | 0.18 |
| foldn | 7.7 | 20 | 0.38 |
| sw_b | 26.1 | 30 | 0.87 |
| sh_b | 21.7 | 30 | 0.72 |
| range_b | 18.9 | 30 | 0.63 |
| park_b | 22.8 | 30 | 0.76 |
