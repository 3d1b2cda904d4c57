.. ===========================================================================
.. datasheet.rst  kerint switched-integrator channel on IHP SG13G2
.. ===========================================================================

kerint datasheet
================

1 Description
-------------

kerint is one switched-integrator input channel for a picoampere-to-nanoampere
measurement chip on IHP SG13G2. A sensor of 1 GOhm and 10 pF sources up to
10 nA into the summing node of a folded-cascode OTA with 1 pF of cap_cmim in
feedback. A reset T-switch around the feedback capacitor sets the OTA output
to the 1.6 V reset level, and after each reset the output falls by I·T/Cf,
1 V for 10 nA over 100 us. A PMOS source follower with its body on its
source drives the result into a 5 pF ADC load, which samples at the rising
edge of hold. A 6-bit current DAC in the folded branch trims the offset from
static pins. The static pin range10 adds Crange of 9 pF in parallel with Cf
for a 10 pF range of 100 nA full scale. The synthesisable sequencer
kerint_seq makes the reset, integrate and hold phases from a 10 MHz clock,
and with its input cds high it also marks a first sample for correlated
double sampling.

Every analog device is an sg13_hv device of the kit. The OTA, the T-switch,
the range switch and the capacitors form kerint_core. kerint_core, the bias
block, the trim DAC, the follower and the two level shifter cells are each
drawn by a Magic script and simulated from their extracted netlists. The
level shifter is two cells, one for each rest state while vddd is absent.
The reset shifter rests high, and the shunt and range shifters rest low.
The channel is also drawn as one macro from these cells (section 8.4),
whose own configuration simulates its extraction, top-level wiring
included. The channel's configuration builds the channel from the separate
leaves with estimated top-level wire loads, which the macro's extraction
shows to be conservative.

2 Pins
------

The channel top, kerint, has the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - vddd
     - supply
     - 1.08 to 1.32 V
     - logic supply of the sequencer and of the level-shifter inputs
   * - vss
     - supply
     - 0 V
     - ground
   * - iin
     - in
     - 1.6 V
     - summing node, the sensor's connection
   * - vref
     - in
     - 1.6 V
     - input and reset level
   * - ibias
     - in
     - 5 uA sunk
     - bias current into the bias block
   * - t0 to t5
     - in
     - vss or vdd
     - static trim code, t5 the most significant bit, code 32 untrimmed
   * - range10
     - in
     - vss or vddd
     - static range pin, high for the 10 pF range (100 nA full scale), low
       for the 1 pF range (10 nA full scale)
   * - reset_on
     - in
     - vss or vddd
     - high closes S1a and S1b of the T-switch
   * - shunt_on
     - in
     - vss or vddd
     - high closes S2, which holds the middle node at vref
   * - aout
     - out
     - about 1.1 to 2.7 V
     - follower output into the 5 pF ADC load

The sequencer kerint_seq runs on vddd and has the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - bench clock of 10 MHz
   * - rst_n
     - in
     - asynchronous reset, active low, into the reset phase
   * - period[11:0]
     - in
     - integration time in clock cycles, taken as max(period, gap + 1)
   * - gap[2:0]
     - in
     - non-overlap in clock cycles between reset_on and shunt_on, 0 taken as 1
   * - cds
     - in
     - correlated double sampling, taken at the first clock edge of each reset
   * - reset_on, shunt_on
     - out
     - to the channel
   * - hold
     - out
     - to the ADC, which samples at its rising edge
   * - first
     - out
     - to the ADC, which takes the first sample of a CDS cycle at its rising
       edge

3 Operating conditions
----------------------

The channel is specified over 3.0 to 3.6 V on vdd, 1.08 to 1.32 V on vddd and
0 to 70 C, with a sensor current of 0 to 10 nA. Sign-off judges it at the four
corners below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - vddd (V)
     - Temperature (C)
     - Passives
   * - typical
     - tt
     - 3.3
     - 1.2
     - 27
     - typical
   * - slow
     - ss
     - 3.0
     - 1.08
     - 70
     - wcs
   * - slow_cold
     - ss
     - 3.0
     - 1.08
     - 0
     - wcs
   * - fast
     - ff
     - 3.6
     - 1.32
     - 0
     - bcs

The benches feed vref through 1 kOhm, the phase signals through the kit's
sg13g2_buf_1 with real edges, and the sensor through its own 1 GOhm and
10 pF returned to 1.6 V. In the channel bench the sequencer's 10 MHz clock
is made inside its d_cosim wrapper, since it enters no analog block, and the
sequencer's outputs reach the channel through bridges and the kit's
buffers. The leak and noise benches run at 70 C at the
process and supply of each corner. The crossings of these ranges that no
corner holds (slow and cold, fast and hot at 3.0 V, and either device corner
with the opposite passives) are reported in doc/crossings.rst, from runs
made before the leaves were drawn.

4 Electrical characteristics
----------------------------

The table gives every row of the specification and every row of the
project's own (stress, the 10 pF range and CDS), with the worst figure at
each corner. It is written by doc/results.py from the values of the run of
``signoff run signoff/kerint.toml`` in the CI job on a clean clone of commit
0c630f4, which ended with SIGNOFF PASS. Later commits change only
documents, comments and the LEF cover script's reading of the LEF. In that run every drawn block, kerint_core, kerint_bias,
kerint_trimdac, kerint_follower and both level shifter cells, is simulated
from the netlist that signoff extracts from its layout, wiring capacitance
included. Only the wiring between the blocks is estimated, by the kit's
cparasitic loads in cells/kerint_wires.spice, each at least the macro's
extracted top-level capacitance of its net (section 8.4). The column "Simulated" gives what the
cells.spice of each run folder holds. signoff's own table labels the rows of
the channel and channel_10p benches "met on the schematic", because those
decks also hold the kit's sg13g2_buf_1, the buffers of the sequencer's
outputs and of the phases, which signoff simulates from its SPICE netlist
with no layout. The other rows are labelled "configured". Rows with samples give the worst of
30 mismatch samples at typical.

.. include:: datasheet_results.rst

The figure below shows the steps of the channel bench at its seven currents
in the 1 pF range and their distance from the end-point line, at each corner
of the same run.
The sequencer runs under d_cosim in this bench.

.. image:: datasheet_transfer.png

The next figure gives the offset at the OTA output of each of the 30 mismatch
samples of the trim bench in the same run, untrimmed at code 32, at the code
chosen at 27 C, and with that code held at 0 and 70 C.

.. image:: datasheet_offset.png

The noise at hold is an estimate from two .noise runs, because ngspice has no
periodic noise analysis and its devices are silent in a transient. The figure
gives both spectra of the noise bench at typical and 70 C in the same run. The
reset-state spectrum is that of q0/Cf through a noiseless probe, and the
integrate-state spectrum is that of aout before the weighting for 100 us.

.. image:: datasheet_noise.png

5 Ranges and sampling modes
---------------------------

5.1 Figures of each mode
~~~~~~~~~~~~~~~~~~~~~~~~

The channel integrates onto Cf alone with range10 low (the 1 pF range, 10 nA
full scale) and onto Cf and Crange with range10 high (the 10 pF range, 100 nA
full scale). In either range the ADC may take one sample at the rising edge
of hold, or, with cds high at the sequencer, a second one at the rising edge
of first, 32 cycles after the fall of reset_on, and use the difference. The
table gives the main figures of the 1 pF range with one sample, of the 1 pF
range with CDS, and of the 10 pF range with one sample, at each corner. It is
written by doc/results.py from the run folders of the same sign-off run as
the table of section 4, with every block extracted. The 1 pF figures come
from the channel bench with the sequencer under d_cosim and cds high, and
the 10 pF figures from the channel_10p bench, whose phases come from pulse
sources through sg13g2_buf_1. The noise figures are estimates from .noise at
70 C.

.. include:: datasheet_modes.rst

5.2 The 10 pF range
~~~~~~~~~~~~~~~~~~~

The range switch joins the plate of Crange to the summing node, and the park
switch holds that plate at out in the 1 pF range. Both are PMOS devices in
one n-well tied to vref, so that every junction on the summing node sits at
the OTA offset in both ranges, and their gates swing from vss to the rail
of a third level shifter, which rests in the 1 pF range while vddd is absent.
The reset T-switch resets Cf and Crange together. The feedback factor in the
integrate state rises from about 1/12 to about 1/2, so the integrate-state
loop crosses over higher and is judged by its own row. The noise gain falls
from about 12 to about 2, and the pedestal and the lag shrink with it. The
figure shows the steps of the channel_10p bench at its seven currents from
5 to 100 nA and their distance from the end-point line, at each corner.

.. image:: datasheet_transfer_10p.png

5.3 Correlated double sampling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CDS result aout(first) - aout(hold) is integrated over the period less
32 cycles, 96.8 us at period 1000. Both samples hold the reset pedestal, the
OTA noise frozen on the summing node when S1a opens, the offset and the
settled integrate-state lag, so the difference loses them, and its end-point
line passes within the cds_zero figure of zero. What remains is the
integrate-state noise between the two samples, weighted by
\|1 - exp(-j2πfT')\|² with T' = 96.8 us, and the part of the lag that has
not settled by first. The figure gives the noise at hold of each mode at each
corner at 70 C, from the noise bench of the same run.

.. image:: datasheet_noise_modes.png

6 Channel model
---------------

6.1 Equations
~~~~~~~~~~~~~

model/kerint_model.sv is a real-number SystemVerilog model of the channel with
the channel's own ports and range10. It reads its parameters from a file
named at elaboration, so that one model serves every corner. In reset the
OTA output returns to the reset level of the trim code at the model's
temperature with the recovery time constant. When reset_on falls, the
pedestal and a draw of the reset-state noise are added. While S1 is open the
output follows -(iin + leakage)·t/Cf through a first-order lag, with the
integrate-state noise added, and stops at the swing limit. aout is the OTA
output mapped through the follower's static curve. The model counts every
cycle in which reset_on and shunt_on are high together.

The pedestal, Cf, the lag, the recovery and both noise terms are given for
each range, and the model takes the terms of the range that range10 selects
as S1 opens. The reset-state noise is one draw a cycle, common to every read
of that cycle, so that it cancels in the CDS result. The integrate-state
noise is a sum of first-order processes, each with its own rms and time
constant, started as S1 opens. Between two reads a time dt apart the output
then moves by a variance of 2·rms²·(1 - exp(-dt/tau)) summed over the
processes, which matches the noise bench's integrate-state spectrum weighted
for that interval: the integration time for a single sample, and the
integration time less 32 cycles between first and hold.

6.2 Parameters
~~~~~~~~~~~~~~

The model bench (benches/model.py) derives every parameter at the corner from
short block simulations and writes the parameter file into its run folder.
The table lists the source of each term.

.. list-table::
   :header-rows: 1

   * - Term
     - Block simulation
   * - follower curve
     - DC sweep of the follower with its bias
   * - swing limit, leakage
     - open-loop DC sweep of the core with S1 open, the leakage read where the
       output crosses 0.25 V below its reset level
   * - offset at code 32, code step, both temperature slopes
     - reset-state operating points at codes 0, 32 and 63 at 0, 27 and 70 C
   * - pedestal, each range
     - a cycle at 0 nA on the channel
   * - Cf and lag, each range
     - a ramp of 50 us on the channel at code 32, 8 nA at 1 pF and 80 nA at
       10 pF
   * - recovery, each range
     - the return to the reset level after that 0.4 V step
   * - reset-state noise, each range
     - the noise bench's reset-state .noise run
   * - integrate-state noise, each range
     - the noise bench's integrate-state .noise run, weighted for intervals
       from 1 us to 1 ms, eight a decade, and for 96.8 us; the processes' rms
       values are fitted at
       time constants spaced six a decade from 10 ns to 10 s, with no
       negative power, and the bench stops if the fit misses any interval by
       more than 1 %

None of them comes from a compared cycle. The model and the transistors
compare two cycles at trim code 40 with the model's noise off: 5 nA for
100 us at 1 pF, read at hold (error_pct_fs) and as the CDS result of first
less hold (agreement_cds_pct), and 50 nA for 100 us at 10 pF, read at hold
(agreement_10p_pct). first rises 32 cycles after reset_on falls and drives
only the ADC, so the CDS result is read from the 1 pF cycle. The transistor
cycles are driven by PWL edges through the kit's buffer at the times that
kerint_seq gives in the model run. The next table gives the parameters and
the agreements at each corner from the model bench of the sign-off run behind
the tables of sections 4 and 5 (model parameters from the extracted blocks).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - error_pct_fs, 5 nA at 1 pF read at hold (% of 1 V)
     - 0.0056
     - 0.0047
     - 0.0042
     - 0.0066
   * - agreement_cds_pct, 5 nA at 1 pF as the CDS result (% of 1 V)
     - 0.0388
     - 0.0471
     - 0.0320
     - 0.0361
   * - agreement_10p_pct, 50 nA at 10 pF read at hold (% of 1 V)
     - 0.0215
     - 0.0197
     - 0.0144
     - 0.0217
   * - aout at hold at 1 pF, model (V)
     - 1.86519
     - 1.93490
     - 1.99630
     - 1.76777
   * - aout at hold at 1 pF, transistors (V)
     - 1.86513
     - 1.93485
     - 1.99626
     - 1.76770
   * - CDS result at 1 pF, model (V)
     - 0.48068
     - 0.43706
     - 0.43736
     - 0.53362
   * - CDS result at 1 pF, transistors (V)
     - 0.48107
     - 0.43753
     - 0.43768
     - 0.53398
   * - aout at hold at 10 pF, model (V)
     - 1.86429
     - 1.93364
     - 1.99544
     - 1.76719
   * - aout at hold at 10 pF, transistors (V)
     - 1.86451
     - 1.93384
     - 1.99558
     - 1.76741
   * - pedestal at the OTA output, 1 pF and 10 pF (mV)
     - -5.38, -0.543
     - -4.74, -0.479
     - -4.44, -0.447
     - -6.29, -0.635
   * - capacitance seen by the ramp, 1 pF and 10 pF (pF)
     - 1.0022, 9.981
     - 1.1015, 10.973
     - 1.1012, 10.970
     - 0.9030, 8.989
   * - lag, 1 pF and 10 pF (us)
     - 0.891, 0.155
     - 1.033, 0.193
     - 0.858, 0.162
     - 0.803, 0.134
   * - recovery time constant, 1 pF and 10 pF (us)
     - 0.212, 0.229
     - 0.225, 0.250
     - 0.217, 0.236
     - 0.202, 0.212
   * - offset at code 32, 27 C (uV)
     - 17
     - 9
     - 9
     - 33
   * - code step, 27 C (mV)
     - -0.261
     - -0.262
     - -0.262
     - -0.261
   * - swing limit of the OTA output (V)
     - 0.082
     - 0.099
     - 0.075
     - 0.070
   * - leakage term of the model, leak_a (fA)
     - -24.3
     - -24.5
     - -25.1
     - -47.5
   * - reset-state noise q0/C, 1 pF and 10 pF (mV rms)
     - 0.320, 0.0472
     - 0.312, 0.0476
     - 0.274, 0.0421
     - 0.339, 0.0484
   * - integrate-state noise over 100 us, 1 pF and 10 pF (mV rms)
     - 0.208, 0.113
     - 0.209, 0.117
     - 0.183, 0.103
     - 0.213, 0.111
   * - integrate-state noise over 96.8 us, 1 pF (mV rms)
     - 0.208
     - 0.209
     - 0.183
     - 0.213

The offsets are those of the corner without mismatch. The noise terms come
from the noise bench's deck run at the corner's own temperature, while the
noise rows are judged at 70 C. The swing sweep holds the core in the 10 pF
range, so its leakage term also holds the off current of the open park
switch between sum and out.

Without its lag and pedestal terms the model would miss by about 1 % of full
scale, so the agreement rests on them. The model leaves out the OTA's gain
over the swing, which the channel bench measures on transistors, and it
models the lag, the recovery and the noise as first-order terms.

6.3 Long records
~~~~~~~~~~~~~~~~

Records too long for CI use the model, run by ``make records`` outside CI.
doc/records_linearity.rst gives the model's linearity over 100 currents from
0.1 to 10 nA at periods of 100 to 4000 cycles at each corner, and
doc/records_noise.rst a hold-noise record of 10,000 cycles at each corner,
both from the parameter files of the model bench at each corner in a run
made before the leaves were drawn, with only the core extracted. At 100 us
the model's INL stays below 0.06 mV at every corner, and its hold noise has
an rms of 0.33 to 0.40 mV, within 1 % of the two noise terms added in power.
At 200 us the cycles above about 7.6 nA reach the swing limit at typical, and
at 400 us those above about 3.8 nA. Both pages name the command that made
them.

.. image:: records_linearity.png

7 Sequencer
-----------

7.1 Timing
~~~~~~~~~~

One cycle has the phases below, counted in clock cycles from the rising clock
edge at which each output changes. With period 1000 the integration lasts
100 us.

.. list-table::
   :header-rows: 1

   * - Phase
     - reset_on
     - shunt_on
     - hold
     - first
     - Length
   * - reset
     - 1
     - 0
     - 0
     - 0
     - 128 cycles
   * - integrate
     - 0
     - 1 after the gap
     - 0
     - 1 after 32 cycles in a CDS cycle
     - max(period, gap + 1) cycles from the fall of reset_on, at least 33 in
       a CDS cycle
   * - hold
     - 0
     - 1
     - 1
     - 1 in a CDS cycle
     - 32 cycles
   * - gap
     - 0
     - 0
     - 0
     - 0
     - gap cycles, then reset

A gap of 0 is taken as 1. A change of the period or gap pins in the middle of
a phase ends that phase on the first edge at which its count reaches the
length that the pins give at that edge, so the phase lasts between the
shorter and the longer of the two lengths and the counter never wraps.

The sequencer takes cds at the first clock edge of each reset phase, which is
the edge after the one that raises reset_on, or the first edge after rst_n
rises. A cycle that takes it high is a CDS cycle. first then rises 32 cycles
(3.2 us) after the fall of reset_on and falls with hold, and the integration
lasts at least 33 cycles, so that hold rises at least one cycle after first.
A change of cds acts from the next cycle, so neither first nor the
integration length follows it within a cycle. In a cycle that takes cds low,
first stays low.

7.2 Verification
~~~~~~~~~~~~~~~~

The logic bench (benches/logic.py) runs two Icarus benches. tb/kerint_seq_tb.sv
runs kerint_seq around the channel model with the ideal parameter file
tests/cases/model_ideal.txt, so that aout at the rise of hold must equal
1.6 V - I·T/Cf, clipped at 0.4 V. It checks every phase length for period 0,
1, gap, gap + 1, 32, 33, 34, 1000 and 4095 with gap 0, 1 and 7, each case
started once with cds low and once with cds high, the non-overlap of
reset_on and shunt_on, that hold rises only after the integration, and aout
within 1 mV at seven currents. In each case cds changes in every phase, and
first is checked at every clock cycle against the value of cds taken at the
first edge of the cycle's reset, together with the 33-cycle least
integration and the rise of hold after first. Ten changes of the pins in
mid-phase follow, with cds held low and then high. The bench makes
2,023,257 checks. The reset test tb/kerint_seq_reset_tb.sv drives unknown
values on clk, rst_n, period, gap and cds, then asserts and releases rst_n,
and counts unknown outputs, first among them, while rst_n is low and after
its release. It found 0 unknown samples. The channel bench
runs the same RTL under d_cosim on every corner.

7.3 Implementation
~~~~~~~~~~~~~~~~~~

flow/run_flow.py takes kerint_seq through the kit's stock OpenROAD flow in
$FLOW_HOME for sg13g2, with the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty of sg13g2_stdcell as its two corners, and then times the
routed design with its parasitics at each corner alone with a 5 % derate on
cells and nets. In the sign-off run the flow took 93 s of wall time. The
design has 209 cells after the clock tree (2466 um2 after synthesis) on a
die of 110 by 110 um, and the table gives its figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - routing and antenna violations
     - 0
   * - worst setup slack over both corners (ns)
     - 75.5
   * - worst hold slack over both corners (ns)
     - 0.099

The hold slack is the flow's hold margin of 0.1 ns, which its repair keeps.
The flow's own LVS target fails as installed and is not used.

8 Layout
--------

8.1 Drawn cells
~~~~~~~~~~~~~~~

Six cells are drawn, each by its own Magic script in layout/ with the kit's
device generators, and each has its own configuration in signoff/. The
scripts share their row, strap, via and tap procedures in layout/procs.tcl,
and the two shifter cells share their drawing in layout/lvlshift.tcl with
the latch sizes of their rest state. ``make layout`` writes every GDS into
build/gds, and no GDS is committed. The table gives each cell's area, its
extracted wiring capacitance, the devices that LVS matched after netgen
combined parallel devices, the DRC result of the kit's KLayout deck, and
the row of the project's own that the cell's configuration judges alone,
with the cell loaded by what it drives. It is written by doc/results.py
from the runs of ``signoff run`` on each cell's configuration in the CI job
on a clean clone of commit 0c630f4, each of which ended with SIGNOFF PASS.
Every figure in it comes from the extracted layout. The channel uses the
shifter that rests low twice, for shunt_on and for range10, so its blocks
cover 1327 um2 more than the total below.

.. include:: datasheet_drawn.rst

The project's own measurement of LU.b and of the wide-line spaces
(``make rules``) finds no violation on any of the six GDS files, nor on the
macro's.

8.2 Core
~~~~~~~~

kerint_core is drawn by layout/kerint_core.tcl, 262.9 by 87.0 um. The input
pair is common-centroid, with its 14 and 14 fingers crossed in two rows and
dummies at the row ends. The T-switch sits in its own n-well on its middle
node, and the range switch above it in an n-well of its own on vref, about
17 um from the nearest OTA well. A 6 by 3 array of 25.7 um MIM units on a
30 um pitch holds Cf at the left end of the middle row, next to the
switches, the nine units of Crange in the rest of the two upper rows, and
the eight units of Cc in the bottom row and at the right end of the upper
rows. Cf and Crange have their top plates on sum and on the plate of
Crange. The picture is drawn from the GDS by doc/layout_png.py.

.. image:: kerint_core_layout.png

8.3 Leaves
~~~~~~~~~~

The bias block (49.0 by 70.0 um) has four NMOS rows between substrate tie
strips and two PMOS rows in one n-well on vdd above them. In the mirror
rows the reference diode, or the unit of the vbp diode, stands in the
middle with the mirror units on either side and a dummy at each end, and
the cascode pairs stand side by side. The trim DAC (202.6 by 62.0 um) holds its 144 units of
1 by 16 um, the 80-unit diode, the six binary bits and the fixed unit, as
single-finger devices in one array of 8 columns by 18 rows inside a ring of
dummy units. The bits of 32, 16 and 8 units share the array's centre as
their centroid, and the diode fills the outer rows. The reference devices
and one column of steering and guard devices for each bit sit below the
array, and vdd tracks run between the bit tracks, which keeps the coupling
between two bits below 1.6 fF. The follower (31.5 by 12.9 um) is one row,
with its current source in an n-well on vdd and the follower in its own
n-well on out. Each shifter cell (46.0 by 28.8 um) has its latch and input
pair mirrored about one axis, with the input inverter at the left and the
decoupling capacitor and the rail diode at the right.

The extracted netlists keep every unit as its own device with no m=, so
each unit draws its own mismatch. In the CI run of commit 0c630f4 the
extracted trim DAC holds 200 devices of 1 by 16 um, 80 in the diode, 32,
16, 8, 4, 2 and 1 in the bits, one fixed unit and 56 dummies, and the
extracted bias block holds 30 devices. The picture below shows the leaves at one scale, drawn from their
GDS files by doc/layout_png.py.

.. image:: kerint_leaves_layout.png

8.4 Macro
~~~~~~~~~

layout/kerint.tcl draws the channel as one macro, kerint, 313.9 by
138.5 um, 43,485 um2. It places the six drawn cells as subcells, the
shifter that rests low twice, and joins them with straight straps drawn by
the procedures of layout/procs.tcl, with no router. The bias block, mirrored
so that its trunks face the core's bias pins, and the core fill the lower
row. The trim DAC, mirrored so that its pin tail hangs over the bias block,
the three shifters and the follower, each turned a quarter clockwise, fill
the upper row. The leaves cover 43,246 um2, so the macro is 1.006 times the
sum of its leaves, within the architecture's 45,000 um2.

iin enters on the south edge and reaches the core's summing node on a
Metal4 strap of 37 um, between two vref straps on Metal4 over vref on
Metal3. The shifters, every vddd-level pin, the trim pins and aout lie on
the north edge. The four switch-gate lines climb out of the core's pocket on
Metal5 across out's Metal4 strap, run east on Metal5 between the core and
the shifters, and cross no part of sum, of the plate of Crange or of the
MIM array. out reaches the follower through the top plates of the Cc
column at the core's east end and a TopMetal1 strap. vss is a comb of
TopMetal2 whose teeth, each at most 25 um wide because TopMetal2 wider than
30 um needs slits (Slt.c) and no slit may lie on a MIM (Slt.e1), cover the
bias block, the OTA's vss trunks, the iin strap and each column of the MIM
array, which they shield from wires above. Every leaf's vss climbs to the
comb through its own via stack, and a row of substrate ties on vss lies
between the shifters and the core. vdd runs on a TopMetal1 rail along the
north edge with drops to each leaf. The picture is drawn from the GDS by
doc/layout_png.py.

.. image:: kerint_macro_layout.png

The table lists the pins of the macro, each labelled on its metal at the
macro's edge in the top cell, in the channel's port order. Magic's abstract
build/lef/kerint.lef gives each pin as its labelled square, and one
obstruction over the whole macro on every routing layer from Metal1 to
TopMetal2.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Metal
     - Function
   * - vdd
     - north
     - TopMetal1
     - analog supply
   * - vddd
     - north
     - Metal3
     - logic supply of the level-shifter inputs
   * - vss
     - south
     - TopMetal2
     - ground, the only net that taps the substrate
   * - iin
     - south
     - Metal4
     - sensor current into the summing node
   * - vref
     - south
     - Metal3
     - 1.6 V reference and the guard of iin
   * - ibias
     - south
     - Metal4
     - 5 uA bias current
   * - t0 to t5
     - north
     - Metal4
     - trim code
   * - range10
     - north
     - Metal2
     - range select at vddd levels
   * - reset_on
     - north
     - Metal2
     - reset phase at vddd levels
   * - shunt_on
     - north
     - Metal2
     - S2 phase at vddd levels
   * - aout
     - north
     - Metal3
     - output into the ADC

signoff/kerint_macro.toml lists the cell kerint alone, so that drc, lvs,
pex and lef run on the whole channel and its bench simulates the extracted
macro. Its row macro_full_scale_step comes from benches/macro_step.sp,
which does not include the channel top's netlist, drives reset_on and
shunt_on by pulse edges through the kit's buffer and runs three cycles of
0.5, 5 and 10 nA in the 1 pF range. The next table gives its figures from
the extracted macro in the run of ``signoff run signoff/kerint_macro.toml``
in the same CI job, which ended with SIGNOFF PASS. The CPU times come from
a run of ``make signoff_macro`` with nothing beside it, whose figures equal
the CI run's.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow
     - slow_cold
     - fast
   * - full-scale step at 10 nA (V), row 0.85 to 1.15
     - 0.9896
     - 0.8986
     - 0.9003
     - 1.0997
   * - step at 5 nA (V)
     - 0.4975
     - 0.4516
     - 0.4523
     - 0.5531
   * - step at 0.5 nA (V)
     - 0.0546
     - 0.0494
     - 0.0492
     - 0.0610
   * - three-point linearity (mV)
     - 0.028
     - -0.031
     - -0.035
     - 0.072
   * - pedestal (mV)
     - 5.42
     - 4.73
     - 4.42
     - 6.38
   * - CDS result at 10 nA (V)
     - 0.9614
     - 0.8744
     - 0.8749
     - 1.0672
   * - CDS zero (mV)
     - 0.243
     - 0.317
     - 0.161
     - 0.204
   * - CPU of the three cycles (s)
     - 93
     - 99
     - 104
     - 100

The channel's other configurations simulate its blocks from separate
leaves and keep estimated top-level wire loads, which live in one
subcircuit, cells/kerint_wires.spice, shared by the channel top and by
every deck that builds the channel from leaves. signoff's LVS fails the
kit's cparasitic as an ideal element, so the macro's configuration reads
an empty kerint_wires (cells/kerint_wires_drawn.spice) in their place.
layout/wiring.py takes each net's top-level capacitance from the top
cell's own Magic extraction, and a goal of the macro's configuration holds
the largest ratio to its estimate to at most 1. The next table gives the
extracted and estimated capacitance of each net from the same run.

.. list-table::
   :header-rows: 1

   * - net
     - extracted (fF)
     - estimate (fF)
     - ratio
   * - iin
     - 20.7
     - 30
     - 0.69
   * - out
     - 96.4
     - 120
     - 0.80
   * - aout
     - 2.6
     - 50
     - 0.05
   * - vbp
     - 17.7
     - 60
     - 0.30
   * - vbpc
     - 8.5
     - 40
     - 0.21
   * - vbn
     - 3.7
     - 30
     - 0.12
   * - vbnc
     - 2.7
     - 30
     - 0.09
   * - foldp
     - 3.5
     - 20
     - 0.18
   * - foldn
     - 7.7
     - 20
     - 0.38
   * - sw_b
     - 26.1
     - 30
     - 0.87
   * - sh_b
     - 21.7
     - 30
     - 0.72
   * - range_b
     - 18.9
     - 30
     - 0.63
   * - park_b
     - 22.8
     - 30
     - 0.76

out carries the TopMetal2 shield over the Cc array, whose top plates are on
out. The gate lines are the longest straps. ``make rules`` finds no LU.b,
wide-line space or vss strap violation on the macro, and no routing layer
open over it in the LEF.

9 Planted faults
----------------

Each planted fault is a patch in tests/faults that signoff applies to a copy
of the project. The table lists them with the check that must fail. The
figures in the last column come from runs of the benches on patched copies,
which the header of each patch names.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - bias_cascode_diode_short
     - the vbnc diode of the bias block drawn 1u long instead of 4u, in the
       schematic and in the layout script
     - ota_gain, 60.3 to 61.1 dB
   * - tswitch_s1_narrow
     - S1a and S1b drawn 0.3u wide instead of 3u, in the schematic and in the
       layout script, which moves the model's pedestal and recovery
     - reset_phase_margin, 48.1 to 49.7 deg
   * - seq_gap_zero_kept
     - kerint_seq keeps a gap of 0 as 0
     - logic_bench, 58 failed checks
   * - seq_cds_unlatched
     - kerint_seq reads the cds pin where it should read the value taken at
       the first edge of the reset
     - logic_bench, 64,704 failed checks
   * - rangeswitch_well_on_out
     - the n-well of the range switch strapped to out instead of vref, in the
       schematic and in the layout script
     - full_scale_step_10p_typical, 0.655 V at typical (0.555 to 0.708 V
       at the four corners)
   * - layout_cf_strap_missing
     - the strap from Cf's bottom plate to out left out of the layout script
     - LVS of kerint_core
   * - layout_bias_unit_gate_on_drain
     - the gate of the mirror unit xnd1 of the bias block strapped to its own
       drain in the layout script, as on the reference diode beside it
     - LVS of kerint_bias
   * - macro_strap_on_neighbour
     - the macro's vbn link given the height of the core's neighbouring pin,
       vbnc, in the macro's layout script
     - LVS of kerint
   * - macro_vss_strap_dropped
     - the via stack from the bias block's vss trunk to the vss comb left
       out of the macro's layout script
     - the metal-only vss check of ``make rules``, one violation

The first five are faults of signoff/kerint.toml, and the sign-off run
behind the tables caught all five in 382 s, with every leaf extracted.
bias_cascode_diode_short read 60.3 to 61.1 dB of ota_gain, tswitch_s1_narrow
48.0 to 49.6 deg of reset margin, and rangeswitch_well_on_out a full-scale step
of 0.655 V in the 10 pF range at typical. rangeswitch_well_on_out is
judged on full_scale_step_10p_typical, because its forward-biased junctions
double the CPU time of the channel_10p bench. In an earlier sign-off run,
where it was judged on full_scale_step_10p, it read 0.555 to 0.708 V at
the four corners and took 538 s. layout_cf_strap_missing belongs to
signoff/kerint_core.toml and layout_bias_unit_gate_on_drain to
signoff/kerint_bias.toml, and each was caught there by LVS. The two macro
faults belong to signoff/kerint_macro.toml: macro_strap_on_neighbour joins
vbn to vbnc and leaves the core's vbn pin open, and LVS of the macro fails.
macro_vss_strap_dropped leaves the bias block's vss joined to the macro's
only through the substrate, which LVS and the extraction take as one node,
so only the metal-only check finds it. Each circuit
fault patches the cell that the sign-off simulates.
bias_cascode_diode_short, tswitch_s1_narrow and rangeswitch_well_on_out
change their cell and its layout script together, so that LVS still
matches and the drawn cell is drawn again and extracted. With
tswitch_s1_narrow, the model bench at typical read a pedestal of -0.70 mV
instead of -5.32 mV and a recovery of 0.59 us instead of 0.19 us, in a run
before the 10 pF range.

10 Not yet met
--------------

Every row of the specification and every row of the project's own is met at
every corner in the sign-off runs, the stretch rows included, and every
configuration in signoff/, the channel macro's among them, ends with
SIGNOFF PASS. signoff/pending lists nothing. The following points remain as
stated limits of the evidence rather than unmet rows.

- The channel's configuration simulates its blocks from separate leaves with
  estimated top-level wire loads. The drawn macro's extraction, with its
  real top-level wiring, is simulated only by the macro's own row, three
  cycles in the 1 pF range at each corner.
- The noise at hold is an estimate from two .noise runs, not a simulation of
  the sampled circuit, because ngspice has no periodic noise analysis. The
  CDS noise is the integrate-state part weighted for 96.8 us.
- In the 1 pF range the park switch turns off in the lower half of the
  swing, and the plate of Crange then follows out through Crange, whose
  charge each reset sets to zero. No row bounds that plate, and the channel
  figures above include its effect.
- The 10 pF figures come from phases driven by pulse sources through the
  kit's buffer, not by the sequencer under d_cosim. The 1 pF run and the
  logic bench judge the sequencer.
- leakage_10p is bounded by the leak bench's resolution of about 0.1 pA and
  is not measured below it. The 1 pF figures lie far below that
  resolution as well.
- The model leaves out the OTA's gain over the swing.
- signoff labels the rows of the channel and channel_10p benches "met on the
  schematic" because of the kit's sg13g2_buf_1 buffers in those decks, and
  the other rows of the channel configuration "configured", while its run
  folders hold the extracted blocks.
- The sequencer's hold slack of 0.095 ns is the margin that the flow's hold
  repair was given, 0.1 ns.
