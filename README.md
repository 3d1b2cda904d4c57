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
  clk rst_n period gap cds --> kerint_seq (vddd) --> reset_on shunt_on --> 2 x kerint_lvlshift --> T-switch
                                                 --> hold, first to the ADC
  range10 (vddd) --> kerint_lvlshift --> range and park switch gates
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

The next table gives each row of the specification, and the stress row of
the project's own, with its worst figure at each corner. doc/results.py
writes it (`make datasheet`) from spec/values.csv of one run of `signoff run
signoff/kerint.toml` on this tree, which ended with SIGNOFF PASS. In that run
kerint_core is simulated from the netlist that signoff extracts from its
drawn layout (wiring capacitance included), and every other block from its
schematic with junction areas and estimated wire loads. The trim rows run on
the extracted core as well. signoff's spec/table.md and values.csv label
every row of this configuration "schematic", while its notes name only
kerint_bias, kerint_trimdac, kerint_follower and kerint_lvlshift as
simulated from their SPICE netlists, and the cells.spice of each run holds
the extracted kerint_core. The column "simulated" gives what the run
folders hold.

<!-- results table: written by doc/results.py from one signoff run; edit the script, not the table -->

| row | limit | typical | slow | slow_cold | fast | simulated | status |
|---|---|---|---|---|---|---|---|
| ota_gain (dB) | at least 70 | 87.3 | 86.4 | 87.6 | 87.5 | extracted core | met |
| reset_phase_margin (deg) | at least 60 | 75 | 74.6 | 73.5 | 75.5 | extracted core | met |
| inl (mV) | at most 2.5 | 0.0399 | 0.0325 | 0.0341 | 0.0929 | extracted core | met |
| full_scale_step_typical (V) | 0.95 to 1.05 | 0.991 |  |  |  | extracted core | met |
| full_scale_step (V) | 0.85 to 1.15 | 0.991 | 0.9 | 0.902 | 1.1 | extracted core | met |
| power (mW) | at most 1.5 | 0.213 |  |  |  | extracted core | met |
| startup (us) | at most 20 | 10.4 | 10.4 | 10.4 | 10.4 | extracted core | met |
| offset_trimmed_27c (mV), worst of 30 samples | at most 0.3 | 0.13 |  |  |  | extracted core | met |
| offset_trimmed_temp (mV), worst of 30 samples | at most 1.2 | 0.205 |  |  |  | extracted core | met |
| offset_trimmed_temp_stretch (mV), worst of 30 samples | at most 0.6 | 0.205 |  |  |  | extracted core | met (stretch) |
| trim_range_margin (codes), worst of 30 samples | at least 4 | 27 |  |  |  | extracted core | met |
| leakage (pA) | at most 1 | 0.00839 | 0.0133 | 0.0133 | 0.00482 | extracted core | met |
| leakage_stretch (pA) | at most 0.3 | 0.00839 | 0.0133 | 0.0133 | 0.00482 | extracted core | met (stretch) |
| noise (mV) | at most 0.6 | 0.414 | 0.378 | 0.378 | 0.459 | extracted core | met |
| model_agreement (%FS) | at most 1 | 0.00527 | 0.00538 | 0.00162 | 0.00672 | model and extracted core | met |
| logic_bench | at most 0 | 0 |  |  |  | RTL and model in Icarus | met |
| logic_reset | at most 0 | 0 |  |  |  | RTL and model in Icarus | met |
| flow_violations | at most 0 | 0 |  |  |  | routed sequencer | met |
| flow_setup_slack (ns) | at least 0 | 75.5 |  |  |  | routed sequencer | met |
| flow_hold_slack (ns) | at least 0 | 0.099 |  |  |  | routed sequencer | met |
| stress_v (V) | at most 3.3 | 2.78 | 2.52 | 2.48 | 3.07 | extracted core | met |

<!-- end of results table -->

The trim rows run 30 mismatch samples at the typical corner, each searched at
27 C and held at 0 and 70 C. On the extracted core the untrimmed offset of
the 30 samples has a standard deviation of 0.61 mV (0.9 mV on the schematic
of the first cut), every input-pair finger is its own device with no m=,
and one trim code moves the offset by about 0.26 mV. The leak and noise
benches run at 70 C at the process and supply of each corner, so slow and
slow_cold give the same figure. The stress bench reads every device of the
channel from ngspice's expanded netlist and prints the largest |VGS| or
|VGD| over a power-up with vddd 10 us late, a 10 nA cycle and a 20 nA cycle
that rails the OTA output. No device is shorter than its rated length.

The drawn core has its own configuration, signoff/kerint_core.toml. Its run
of `signoff run signoff/kerint_core.toml` on this tree gives zero errors in
the kit's KLayout DRC deck, an LVS match, an area of 15034 um2 (172.9 by
87.0 um), and the OTA gain from the extracted netlist below. The project's
own measurement of LU.b and of the wide-line spaces (`make rules`) finds no
violation on the same GDS.

| corner | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| ota_gain (dB), extracted | 87.3 | 86.4 | 87.6 | 87.5 |

The layout picture below is drawn from the GDS by doc/layout_png.py. The
input pair sits in the middle of the left half in two rows, with the NMOS
sinks and cascodes below it and the tail, the PMOS cascodes and the mirror
tops above it. The T-switch sits in its own n-well to the right of the pair,
and the 3 by 3 MIM array on the right holds Cf as the middle unit of its left
column and the eight units of Cc.

![kerint_core layout](doc/kerint_core_layout.png)

The channel bench (benches/channel.sp) runs one reset-integrate-hold cycle at
each of seven currents with the sequencer under d_cosim. The next table gives
its steps at the typical corner from the same run.

| current (nA) | 0.5 | 1 | 2 | 4 | 6 | 8 | 10 |
|---|---|---|---|---|---|---|---|
| I·T/Cf (V) | 0.050 | 0.100 | 0.200 | 0.400 | 0.600 | 0.800 | 1.000 |
| step at aout (V) | 0.0546 | 0.1039 | 0.2025 | 0.3997 | 0.5970 | 0.7942 | 0.9913 |

The steps are monotonic and the INL is 0.040 mV. Two effects that no row
bounds show in the end-point line. Its intercept is the reset pedestal,
mostly the charge that S1a injects onto the summing node when it opens, and
its slope falls short of T/Cf by the gain error. The gain error holds the
lag of the output in the integrate state, where the loop bandwidth is about
β·GBW, and the follower's gain below 1. The channel bench prints both at
every corner, with Cf read from a replica cap_cmim drawn like Cf at the same
corner. The next table gives them from the same run.

| figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| pedestal_mv (mV) | 5.29 | 4.64 | 4.35 | 6.20 |
| gain_error_pct (%) | -1.90 | -2.03 | -1.84 | -1.87 |

The channel model (model/kerint_model.sv) takes every parameter from short
block simulations of the model bench at the same corner: the follower's
curve, the swing limit and the leakage from DC sweeps, the offset against
trim code and temperature from operating points, the pedestal from a 0 nA
cycle, Cf, the lag and the recovery from a ramp of 50 us, and the noise
terms from the noise bench's deck, each in both ranges. It then runs, at
trim code 40 in Icarus, a 5 nA, 100 us cycle at 1 pF, read at hold and as
the CDS result, and a 50 nA, 100 us cycle at 10 pF, and the transistors run
the same cycles. In the sign-off run before the 10 pF range the 1 pF cycle
agreed within 0.0016 to 0.0067 % of full scale at hold. The logic
bench made 477,690 checks of kerint_seq around the model with no failure,
the reset test found no unknown output, and the stock OpenROAD flow routed
the sequencer with no violation and a worst slack of 75.5 ns (setup) and
0.099 ns (hold) over its slow and fast corners with a 5 % derate. All three
planted faults of the channel configuration were caught. doc/datasheet.rst
gives these figures with the model's parameters at each corner, and
doc/records_linearity.rst and doc/records_noise.rst give the long records
through the model.

Before the corners were counted as closed, each block's shortest bench and
the channel ran once at four crossings of the specification's ranges (slow
and cold, fast and hot at 3.0 V, ss devices with bcs passives, and ff
devices with wcs passives). Every row holds there, the deepest swing (ss,
3.0 V, 70 C, bcs) gives an INL of 0.068 mV, and no block needed a repair.
doc/crossings.rst gives the figures and the command that made them.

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
and runs the channel at the typical corner, printing its seven steps and
its INL, and the second builds the gm/ID tables and the sequencer and
passes the tests.

    make channel
    make test

`make signoff` runs the whole sign-off of the channel, and `make bench
BENCH=noise CORNER=fast` runs one bench at one corner. `make layout` draws
kerint_core into build/gds/kerint_core.gds with Magic and the kit's device
generators in about a second, `make rules` measures LU.b and the wide-line
spaces on it with layout/rules.py, and `make layout_png` draws
doc/kerint_core_layout.png from it with KLayout. `make -k -j4 crossings`
runs the benches at the crossings of doc/crossings.rst, outside CI.
`make flow` takes the sequencer through the stock OpenROAD flow in
$FLOW_HOME into build/flow in a little over a minute, and prints its routing
violations and its worst setup and hold slack over the slow and fast corners.
`make -j4 records` runs the model bench at each corner for its parameter
file and then the long records through the model, outside CI, into
doc/records_linearity.rst and doc/records_noise.rst. After `make signoff`,
`make datasheet` draws the datasheet's plots from the run folders and writes
the results tables of doc/datasheet.rst and of this README.

.ci/run is the CI job. It installs what it uses, builds from source, runs
`make test` and `make rules`, runs `signoff run` on each configuration in
signoff/ at the same time and prints signoff/pending.

## 4 Run time

The channel bench is the longest run. Its CPU time, printed as the figure
cpu_s, was 916 s at typical, 913 s at slow, 970 s at slow_cold and 913 s at
fast in the CI run of `signoff run signoff/kerint.toml` on a clean clone of
commit 5aaa6b2, with the extracted core and eight jobs, so the bench keeps
its 10 MHz clock. The drawn core's own configuration runs at the same time
with two jobs and is over within a minute. In the same run the flow took 72
s of wall time and 85 s of CPU, and the three planted faults of the channel
6 s. The whole CI job (.ci/run) took 1045 s of wall time on that clone with
an empty HOME, from the creation of the Python environment to the printed
pending list. 339 tests passed, both configurations ended with SIGNOFF PASS,
and its values.csv is identical to that of the run behind the results table.
The commit after 5aaa6b2 changes only this paragraph.

## 5 Folders

The table lists the folders of the project.

| folder | contents |
|---|---|
| cells | one SPICE subcircuit for each block and the channel top |
| layout | the Magic script that draws kerint_core, and the rule script |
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
