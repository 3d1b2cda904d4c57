.. ============================================================================
.. design_review.rst  review findings on the kerint plan and their cover
.. ============================================================================

kerint design review
====================

1 Scope
-------

The channel plan was reviewed before circuit work against the specification
alone, and the plan for the 10 pF range with CDS and the drawn leaves was
reviewed again in the same way before that work began (findings E1 to E8),
as was the plan for the channel as one macro (findings F1 to F6). Each finding below was worked through with a concrete failing case,
and the plan was fixed before the first circuit was drawn. The first five
findings are serious and each has a bench or test in this project. No
specification limit was eased in response to any finding.

2 Findings
----------

The table gives each finding, its failing case, its severity, the fix or the
reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - R1
     - The OTA noise on the summing node in reset (about 30 uV rms at 70 C)
       is frozen on Cs when S1a opens and reaches the output times Cs/Cf,
       about 0.35 mV, which a bench measuring only the voltage across Cf
       misses.
     - serious
     - The reset-state .noise run reports q0/Cf through a noiseless probe,
       with q0 = (Cs + Cf) v(sum) - Cf v(out). Cc is about 8 pF and
       (gm_sink + gm_top)/gm1 is at most 0.7.
     - noise bench (benches/noise.sp); tests of the combining script on kT/C
       and on white current noise through an ideal integrator
       (tests/test_noise.py)
   * - R2
     - With 1 GOhm on the summing node and no DC path across Cf the DC loop
       gain is 0.006, so .noise linearises a railed OTA.
     - serious
     - The integrate-state deck has a DC path across Cf that is a short at DC
       and open above 1 Hz. The script fails unless the integrate-state
       output lies within 1 mV of the reset level, and the transient
       operating-point fallback is off.
     - noise bench operating-point check, with a test case in which it must
       fail (tests/test_noise.py)
   * - R3
     - Six binary sources steered between the folding nodes give
       (2k - 63) Iu, so one code is 2 Iu and code 32 leaves one unit.
     - serious
     - 2 Iu = 0.25 mV x gm1, and one fixed unit into foldn makes code 32
       zero.
     - trim bench, which prints the code step and the offset at code 32, and
       the offset rows over 30 samples
   * - R4
     - With Cf at bcs (0.9 pF) the 10 nA step is 1.11 V, so the OTA output
       reaches 0.44 V by the end of hold, below the 0.6 V of the gain row.
     - serious
     - Headroom is budgeted to 0.44 V at fast. ota_dc sweeps from 0.4 V and
       prints the least gain over 0.44 to 1.6 V beside the gain row.
     - ota_dc figure gain_wide_db at every corner, and the inl row at fast
   * - R5
     - The extracted core has no wire on which to break the reset loop, so a
       probe at the out pin measures a path outside the loop.
     - serious
     - L = H/(1 - H) from the closed-loop H = V(sum)/V(ref) in reset with S2
       open and the sensor returned to its own source.
     - reset_loop bench, and tests that recover known margins within 1
       degree (tests/test_reset_loop.py)
   * - R6
     - A 50 us supply ramp cannot meet a 20 us start-up row timed from the
       start of the ramp.
     - moderate
     - One 10 us ramp of vdd and vddd together, timed from its start.
     - startup bench and row
   * - R7
     - With vdd up and vddd absent both input devices of each level shifter
       are off and the latches settle at random.
     - moderate
     - A standard-cell buffer on vddd between each bridge and its shifter,
       bridge levels from vddd, and a shifter whose power-up state with
       vddd absent is the reset state.
     - startup bench, second case with vddd 50 us late
   * - R8
     - A plain cross-coupled shifter puts 3.6 V on HV oxides rated at 3.3 V
       at the fast corner.
     - moderate
     - Stacked protection devices in the shifter, and a stress bench that
       prints the largest oxide voltage of every device. Finding D3 widens
       this finding to every device.
     - stress bench and the stress_v row, see D3
   * - R9
     - With period at or below gap, hold would rise before shunt_on, and
       period 0 would sample the reset level.
     - moderate
     - The integration length is max(period, gap + 1) cycles, and gap 0 is
       taken as 1.
     - implemented in rtl/kerint_seq.sv; the logic bench
       (tb/kerint_seq_tb.sv, row logic_bench) runs gap 0, 1 and 7 against
       period 0, 1, gap, gap + 1, 1000 and 4095
   * - R10
     - The benches alone need about 110 CPU minutes over four corners, and
       faults that rerun the channel at every corner leave little of the 30
       minute CI budget.
     - moderate
     - Trim samples run at the typical corner, circuit faults aim at short
       benches, and the channel bench's time is measured and recorded.
     - channel bench CPU time (807 to 879 s a corner in the schematic run of
       signoff run) and CI wall time in README.md
   * - R11
     - A 3.8 mV correction grows by about 14 % at 70 C while gm1 falls, so
       the trimmed drift is 0.75 to 0.8 mV against the 0.6 mV stretch row.
     - moderate
     - The binding 1.2 mV row is held. The stretch row needs a DAC reference
       that tracks gm1.
     - offset_trimmed_temp_stretch row, printed on every run

3 Findings on the first cut and on the drawn core
-------------------------------------------------

The first cut was read as netlists, waveforms and sign-off figures, and the
plan for the drawn core and the model was reviewed again against the
specification, the architecture and the locked limits. Findings C1 and C2
come from the first cut, D1 to D8 from the plan. No specification limit was
eased in response to any of them. The table gives each finding in the same
form as above.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - C1
     - S1a injects about 6 fC onto the summing node when it opens, a pedestal
       of 5.2 to 7.1 mV in every step, and in the integrate state the loop
       bandwidth of about 180 kHz lets the output lag by about 0.9 us, a
       gain error of -0.9 % at 100 us. No row bounds either.
     - moderate
     - The channel bench prints the end-point intercept as pedestal_mv and
       the slope against I·T/Cf, with Cf read from a replica at the corner,
       as gain_error_pct. The model carries both as terms.
     - channel bench figures at every corner (tests/test_channel.py holds
       known answers); the model bench, whose pedestal_v and lag_s enter
       the model_agreement row at every corner
   * - C2
     - ota_dc gives 69.0 dB at 0.445 V at slow. ss devices with bcs passives
       take the output down to about 0.44 V, which no locked corner reaches.
     - moderate
     - The crossings run includes ss, 3.0 V, 70 C with bcs passives and
       shows the gain and the INL there.
     - crossings run (make crossings, doc/crossings.rst)
   * - D1
     - A T-switch well on the summing node, a dropped fixed DAC unit, a
       larger Cf and a swapped cascode bias are either not caught by any
       short bench or stop it without figures, and a patch to the core's
       cells never reaches the extracted netlist.
     - serious
     - Each circuit fault fails a row of a short bench with its figures
       printed, and patches a cell that stays schematic, or the cell and
       the layout script together.
     - the faults check of signoff run (signoff/kerint.toml)
   * - D2
     - The channel bench took 807 to 879 s a corner before extraction, and
       the extracted core, the model bench and the flow add to a 30 minute
       budget.
     - serious
     - Both configurations run at the same time, every fault stays under a
       minute, and the extracted channel cycle is timed before CI is
       planned.
     - CI wall time and channel CPU time in README.md
   * - D3
     - S1a, S1b, S2 and the DAC's steering devices are 0.45 um long, the
       shifter's output PMOS 0.4 um, and S1b sees 3.56 V from gate to drain
       once the output rails at fast. A deck that probes devices by name
       loses them after extraction.
     - serious
     - The stress bench reads every device from ngspice's expanded netlist
       of the run, so it holds on the extracted core, and prints the
       largest \|VGS\| or \|VGD\| over all devices and over devices below the
       rated length. The T-switch is at the rated 0.5 um.
     - stress bench at every corner and the stress_v row
       (tests/test_stress.py holds known answers)
   * - D4
     - The logic bench has no corner and no source for the model's
       parameters.
     - serious
     - The logic bench reads an ideal parameter file from tests/cases.
     - the logic bench, whose aout check at the rise of hold uses
       tests/cases/model_ideal.txt
   * - D5
     - The locked corners cannot hold a passive crossing as a row.
     - serious
     - The crossings run in a configuration outside signoff/. A mended
       fast-hot case at 3.0 V stays as a row of the project's own, and a
       passive crossing that fails is listed in signoff/pending.
     - doc/crossings.rst and signoff/pending
   * - D6
     - A finger swap in the common-centroid pair passes LVS, and one dropped
       substrate tie passes LU.b while another lies within 20 um.
     - lesser
     - The layout fault changes connectivity: the strap from Cf's bottom
       plate to out is left out of the layout script.
     - the faults check of signoff run signoff/kerint_core.toml, which
       catches it by LVS
   * - D7
     - Matched fingers extracted as m copies share one mismatch draw.
     - lesser
     - The extracted netlist is read for separate finger devices, and the
       untrimmed spread of the trim run is compared with the schematic's.
     - the trim rows on the extracted core, whose netlist holds each finger
       as its own device with no m=; the untrimmed offset of the 30 samples
       has a standard deviation of 0.61 mV there (signoff run), against
       0.9 mV on the schematic of the first cut
   * - D8
     - A model fitted to the compared cycle agrees with itself.
     - lesser
     - Its parameters come from block simulations other than that cycle.
     - the model bench (benches/model.py), which takes the pedestal from a
       0 nA cycle, Cf and the lag from an 8 nA ramp of 50 us at trim code
       32, and compares a 5 nA, 100 us cycle at trim code 40
   * - E1
     - The level shifter takes its rest state as a parameter that changes
       its sizes, and the channel uses both rest states, so one drawn cell
       cannot serve every instance, and a shunt shifter with the reset
       shifter's sizes would close S2 with S1 while vddd is absent.
     - serious
     - Two shifter cells, one for each rest state, each drawn and judged in
       its own configuration. The start-up case with vddd 50 us late is a
       row at every corner that checks the gates of all three shifters.
     - the rows startup_vddd_late and startup_vddd_late_rest of
       signoff/kerint.toml at every corner; the configurations
       signoff/kerint_lvlshift_rest_high.toml and
       signoff/kerint_lvlshift_rest_low.toml, each with DRC, LVS and the
       shifter's delay into the switch gates at every corner, used by the
       channel, every bench and the range switch by rest state
   * - E2
     - An n-well of the range switch tied to its middle node would put the
       well-to-substrate diode, reverse-biased by about 1.6 V, on the
       summing node in the 10 pF range. No MOS model card and no
       capacitance-only extraction shows that leakage.
     - serious
     - Both range-switch devices share one n-well tied to ref, so every
       junction that reaches sum sits at the OTA offset in both ranges.
     - LVS of the drawn core, which compares the bulk terminal of xrange
       and xpark with ref in the schematic; leakage_10p; the planted fault
       rangeswitch_well_on_out, which straps the well to out
   * - E3
     - A range-switch gate driven from vdd puts 3.6 V on an inverter's
       oxides at fast, and 3.55 V from gate to drain on an off range
       device whose far side follows the railed output.
     - serious
     - range10 is a vddd-level pin, taken to the switch gates by a third
       shifter instance that swings from vss to the shifter rail and rests
       in the 1 pF range.
     - stress_v, from the stress bench run in both ranges with the railed
       over-range cycle in each (200 nA at 10 pF)
   * - E4
     - The leaf rows of the drawn-leaves plan did not test what the leaves
       do (bias outputs loaded by nothing, DNL without mismatch, follower
       stopping at 0.6 V).
     - serious
     - Replica loads for the bias, 30 mismatch samples for the DNL and the
       follower over 0.44 to 1.6 V.
     - the rows bias_copy_error_pct (replicas of the OTA tail, the follower
       source over 1.1 to 2.6 V and the OTA sink and cascode down to
       0.44 V), dac_dnl_lsb (30 samples, folding nodes held at their
       operating voltages), follower_gain (0.44 to 1.6 V into 5 pF) and
       shifter_delay_ns, each in its cell's own configuration on the
       extracted cell
   * - E5
     - A second channel run under d_cosim at every corner and the extracted
       leaves would take CI past 30 minutes.
     - serious
     - channel_10p drives reset_on, shunt_on, first and hold by pulse edges
       through sg13g2_buf_1, and the 1 pF run under d_cosim with cds high
       and the logic bench judge the sequencer. The channel bench makes its
       clock inside the d_cosim wrapper and runs with xtrtol 7, and the trim
       search is one DC sweep.
     - CI wall time and the channel CPU times in README.md section 4, from
       the CI run with every leaf extracted and the macro beside it (1662 s
       of wall time, the channel 319 to 340 s and channel_10p 366 to 388 s
       of CPU a corner)
   * - E6
     - cds read live would raise first at once when set after cycle 32,
       and the CDS interval would be short without a sign.
     - lesser
     - cds is latched on the first clock edge of each reset phase.
     - the logic bench, which changes cds in every phase, and the planted
       fault seq_cds_unlatched
   * - E7
     - The recovery after a 1 V step at 10 pF and the integrate-state
       crossover were planned too high.
     - lesser
     - The model's recovery term comes from a block run at 10 pF, and the
       integrate-state loop bench prints its crossover.
     - the model bench at 10 pF and integrate_phase_margin_10p
   * - E8
     - An extracted 32-unit DAC bit or 80-unit bias diode written as m
       copies shares one mismatch draw.
     - lesser
     - The extracted DAC and bias are read for separate unit devices.
     - the extracted trim DAC, which holds its 200 units as separate devices
       with no m=, and the extracted bias block, which holds 30 separate
       devices; the code-step spread of the trim run with every block
       extracted (sigma 0.0088 mV over 30 samples) against 0.0084 mV with the
       schematic leaves, in README.md section 2

4 Findings on the plan for the channel as one macro
---------------------------------------------------

The plan for drawing the channel as one macro from its leaves, with its LEF
abstract and its top-level wiring extracted, was reviewed against the
earlier sections of the architecture, the specification, the earlier
findings and the project's netlists, layout script, decks, sign-off files
and CI script. No specification limit was eased in response to any
finding. The table gives each finding in the same form as above, with the
runs of ``signoff run signoff/kerint_macro.toml`` and ``make rules`` on the
drawn macro that cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - Dropping the top-level wire loads for LVS would run every row of the
       channel's configuration with no top-level wiring.
     - serious
     - The estimates cover every net that joins two leaves (the four bias
       nets, foldp and foldn, the four switch-gate nets, out, aout and the
       iin strap) and live in one subcircuit, cells/kerint_wires.spice,
       which the channel top and every deck that builds the channel from
       leaves instantiate. signoff's LVS fails the kit's cparasitic as an
       ideal element, so the macro's configuration reads an empty
       kerint_wires in their place and simulates its extraction.
     - layout/wiring.py with its tests, and the goal on the largest ratio of
       extracted top-level to estimated capacitance, 0.87 on sw_b, in the
       macro's configuration
   * - F2
     - A leaf whose vss strap the top script forgets still matches in LVS
       and simulates through the substrate.
     - serious
     - A metal-only check that each leaf's vss label reaches the macro's vss
       label through metal and vias, with tests that drop a strap.
     - vss_strap_violations of layout/rules.py in ``make rules``, 0 on the
       macro, and the planted fault macro_vss_strap_dropped
   * - F3
     - A LEF with obstructions only where shapes lie leaves TopMetal2 open
       over Cf.
     - serious
     - A vss comb of TopMetal2 over the MIM array and the iin strap, and an
       obstruction over the whole macro on every routing layer from Metal1
       to TopMetal2 in the LEF, each pin its labelled square at the edge.
     - layout/lef_cover.py with its tests, run on build/lef/kerint.lef by
       ``make rules`` (no layer open), and signoff's lef check
   * - F4
     - The core's switch-gate pins cannot be reached without crossing out.
     - lesser
     - The gate lines climb out of the pocket on Metal5 across out's Metal4
       strap and cross no part of sum, of the plate or of the MIM array.
     - LVS and DRC of the macro, and the extracted macro in
       macro_full_scale_step
   * - F5
     - Seven flat-macro cycles at four corners were unmeasured, and a deck
       including cells/kerint.spice would not simulate the listed macro.
     - lesser
     - benches/macro_step.sp instantiates kerint by name, drives the phases
       by pulse edges through the kit's buffer and runs three cycles. One
       cycle of the extracted macro took about 31 to 35 s of CPU with
       nothing beside it, so the macro's configuration runs beside the
       others in CI with two jobs.
     - macro_full_scale_step, 0.899 to 1.100 V over the corners, with the
       linearity, pedestal and CDS result printed beside it
   * - F6
     - The area and wiring budgets were only printed.
     - lesser
     - Both are goals of the macro's configuration, and foldp and foldn are
       in the wiring list.
     - the goals on kerint.area_um2 (43,485 um2 against 45,000) and on the
       wiring ratio

