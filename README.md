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

The block diagram shows the channel and its sequencer.

```
                               kerint_core
  sensor                 +-------------------------------------+
  1 GOhm || 10 pF   iin  |  sum --S1a-- mid --S1b-- out        |
  Iin ------------------>+--+         S2 to vref    |          |
                         |  +---------- Cf ---------+          |      kerint_follower
                         |  +-- (-) OTA             |          |
  vref 1.6 V ----------->+----- (+) folded cascode -+-- out ---+----> PMOS follower --> aout --> 5 pF ADC
                         |     folding nodes <-- kerint_trimdac|
                         |                   Cc from out to vss|
                         +-------------------------------------+
  ibias --> kerint_bias --> vbp vbpc vbn vbnc to the OTA, trim DAC and follower
  clk rst_n period gap --> kerint_seq (vddd) --> reset_on shunt_on --> 2 x kerint_lvlshift --> T-switch
                                             --> hold to the ADC
```

One cycle is a reset of 128 clock cycles, an integration of max(period,
gap + 1) cycles from the fall of reset_on, and a hold of 32 cycles, followed
by gap cycles before the next reset. With a 10 MHz clock and period 1000 the
integration lasts 100 us.

## 2 Results

The channel is judged at the four corners below.

| corner | process | vdd (V) | vddd (V) | temperature (C) | passives |
|---|---|---|---|---|---|
| typical | tt | 3.3 | 1.2 | 27 | typical |
| slow | ss | 3.0 | 1.08 | 70 | wcs |
| slow_cold | ss | 3.0 | 1.08 | 0 | wcs |
| fast | ff | 3.6 | 1.32 | 0 | bcs |

The next table gives each row of the specification with its figure at each
corner. All figures are from schematic simulations (junction areas and
estimated wire loads, no layout) made by `signoff run signoff/kerint.toml`
on this tree, and were read from its spec/table.md and from the figures of
each corner in its run folders. A row marked pending is listed in
signoff/pending with its reason.

| row | limit | typical | slow | slow_cold | fast | status |
|---|---|---|---|---|---|---|
| ota_gain (dB) | at least 70 | 87.3 | 86.4 | 87.6 | 87.5 | met on the schematic, extracted figure pending |
| reset_phase_margin (deg) | at least 60 | 76.5 | 76.1 | 75.0 | 77.0 | met on the schematic, extracted figure pending |
| inl (mV) | at most 2.5 | 0.042 | 0.030 | 0.037 | 0.105 | met |
| full_scale_step_typical (V) | 0.95 to 1.05 | 0.997 | | | | met |
| full_scale_step (V) | 0.85 to 1.15 | 0.997 | 0.905 | 0.907 | 1.109 | met |
| power (mW) | at most 1.5 | 0.213 | | | | met |
| startup (us) | at most 20 | 10.46 | 10.50 | 10.42 | 10.44 | met |
| offset_trimmed_27c (mV), worst of 30 samples | at most 0.3 | 0.160 | | | | met |
| offset_trimmed_temp (mV), worst of 30 samples | at most 1.2 | 0.239 | | | | met |
| offset_trimmed_temp_stretch (mV) | at most 0.6 | 0.239 | | | | met (stretch) |
| trim_range_margin (codes), least of 30 samples | at least 4 | 26 | | | | met |
| leakage (pA) at 70 C | at most 1 | 0.0022 | 0.0003 | 0.0003 | 0.0019 | met |
| leakage_stretch (pA) at 70 C | at most 0.3 | 0.0022 | 0.0003 | 0.0003 | 0.0019 | met (stretch) |
| noise (mV rms) at 70 C, estimated from .noise | at most 0.6 | 0.418 | 0.381 | 0.381 | 0.463 | met |
| model_agreement (% of full scale) | at most 1 | | | | | pending, model not built |
| logic_bench, logic_reset | 0 failures, 0 unknowns | | | | | pending, not built |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | | | | | pending, not built |

The trim rows run 30 mismatch samples at the typical corner, each searched at
27 C and held at 0 and 70 C. The leak and noise benches run at 70 C at the
process and supply of each corner, so slow and slow_cold give the same
figure. The untrimmed offset of the 30 samples has a standard deviation of
about 0.9 mV, and one trim code moves the offset by 0.25 to 0.29 mV.

The channel bench (benches/channel.sp) runs one reset-integrate-hold cycle at
each of seven currents with the sequencer under d_cosim. The next table gives
its steps at the typical corner from the same run.

| current (nA) | 0.5 | 1 | 2 | 4 | 6 | 8 | 10 |
|---|---|---|---|---|---|---|---|
| I·T/Cf (V) | 0.050 | 0.100 | 0.200 | 0.400 | 0.600 | 0.800 | 1.000 |
| step at aout (V) | 0.0555 | 0.1051 | 0.2042 | 0.4025 | 0.6007 | 0.7990 | 0.9972 |

The steps are monotonic. The end-point line has a slope of 99.1 mV/nA and
an intercept of 6 mV, which holds the reset pedestal and the OTA offset, and
the INL is 0.042 mV.

## 3 Set-up

The project needs ngspice 45, Icarus Verilog, Magic 8.3, KLayout with its
Python module, the IHP SG13G2 kit under $PDK_ROOT, python3 with venv, GNU
make and the sign-off command `signoff`.
`signoff` is the project's sign-off and is part of the machine image. The
last line of its run is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
Python packages (numpy, pytest, matplotlib, klayout) are installed into build/venv
from PyPI.

Two commands do all the set-up on a fresh machine. The first runs the
channel at the typical corner and prints its seven steps and its INL, and
the second builds the gm/ID tables and the sequencer and passes the tests.

    make channel
    make test

`make signoff` runs the whole sign-off, and `make bench BENCH=noise
CORNER=fast` runs one bench at one corner. `make layout` draws kerint_core
into build/gds/kerint_core.gds with Magic and the kit's device generators,
which takes about a second, and `make layout_png` draws
doc/kerint_core_layout.png from that GDS with KLayout. .ci/run is the CI job. It installs
what it uses, builds from source, runs `make test`, runs `signoff run` on
each configuration in signoff/ and prints signoff/pending.

## 4 Run time

The channel bench is the longest run. Its CPU time, printed as the figure
cpu_s, was 807 s at typical, 824 s at slow, 879 s at slow_cold and 823 s at
fast in the schematic run of `signoff run signoff/kerint.toml`. The four
corners run in parallel, and the spec check of that run took 881 s of wall
time on 8 cores. The whole CI job (.ci/run) took 883 s of wall time on a
clean clone with an empty HOME, from the creation of the Python environment
to the printed pending list.

## 5 Folders

The table lists the folders of the project.

| folder | contents |
|---|---|
| cells | one SPICE subcircuit for each block and the channel top |
| layout | the Magic script that draws kerint_core |
| design/gmid | sg13_hv gm/ID tables built in ngspice, the lookup and the OTA sizing |
| design | the generator of doc/design_record.rst |
| rtl | the sequencer kerint_seq |
| tb | its d_cosim wrapper for Icarus inside ngspice |
| benches | ngspice decks and their measurement scripts |
| signoff | sign-off configuration, locked limits and the pending list |
| tests | tests of the lookup and of every measurement script, with their cases |
| doc | design record, design review and design failures |
