.. ============================================================================
.. failures.rst  design failures met on the kerint channel
.. ============================================================================

kerint design failures
======================

1 Record
--------

Each failure met while the channel was designed is kept here with its cause
and its fix, in the order in which it was met. Figures are from schematic
simulations with signoff sim at the corner named.

2 OTA and sizing
----------------

2.1 Gain at the bottom of the swing
    The first OTA gave 66 dB at 0.44 V output at typical, because the NMOS
    cascode of 2 um length lost output resistance at low drain voltage with
    the folding node at 0.31 V. The cascode was lengthened to 4 um, the sink
    moved to gm/ID 7.5 and the vbnc diode was widened, which sets the folding
    node at 0.27 V and gives 78 dB at 0.44 V.

2.2 Table at a single width
    Tables built at one 10 um finger width sized a 1.5 um wide NMOS with a
    27 % current error, because narrow-width effects change the current
    density. Tables are now built at five finger widths and the lookup
    interpolates between them.

2.3 Finger count in the lookup
    The width iteration of the lookup swung between one and two fingers near
    10 um. The finger width is now solved separately for each finger count.

2.4 DC servo on a false state
    With a servo gain of 1e6 ngspice converged on a non-physical state with
    the output at -7 V, which would have read as a huge gain over an empty
    range. The servo gain is 1e4 and the bench ends without figures when the
    output does not track its target.

2.5 Sign of the gain
    An OTA with swapped inputs still read as a valid gain, because db()
    drops the sign. The bench computes a signed gain, so a wrong polarity
    reads as -1000 dB.

3 Sequencer drive and level shifter
-----------------------------------

3.1 Shifter steered by its load
    The first level shifter drove the channel switches straight from its
    latch nodes, and the gate load of the T-switch pulled the latch into the
    wrong state at the slow corner. Each latch node now drives an output
    inverter on vdd, so the latch sees only one small gate.

3.2 Rest state reversed by the skew
    The rest state with vddd absent was first set by a wider PMOS on one side
    of the latch, and at two corners the latch still came up in the other
    state. The skew is now set by gate length, which moves the threshold and
    the current together, and both shifters rest in their intended state at
    all four corners of the seq_drive bench.

3.3 Both switches open at the operating point
    The d_cosim instance holds its outputs at 0 during the operating point,
    which read as reset_on low and shunt_on low, so S1 and S2 were both open
    and the summing node floated. The wrapper now sends reset_on inverted and
    the bridge inverts it back, so the operating point starts in reset.

3.4 Supply droop in the protected shifter
    The first shifter on a local rail one PMOS diode below vdd had only wire
    capacitance on that rail, and each switch-gate edge pulled it from
    2.95 V to 1.3 V at fast. A 0.49 pF MIM capacitor now holds the rail, and
    the output inverters were halved.

3.5 Latch-node undershoot
    A fast fall of one latch node coupled the other about 0.3 V below vss,
    which put 3.32 V on PMOS gates rated at 3.3 V at fast. The input pair
    went to 2u/1u, each latch node got a 24 fF MIM capacitor, and the rail
    diode went back to 1u/1u, which leaves the worst oxide at 3.11 V. An
    input pair of 1u/1u on the way gave 52 to 57 ns of delay at slow_cold,
    over the 50 ns budget.

3.6 Trim pin device against the folding node
    A plain pair that compares each trim pin with vbpc put 3.55 V from gate
    to drain on the off pin device during an over-range, because foldn
    falls to about 0.05 V. A guard PMOS with its gate on the DAC's ref_n
    now keeps that drain above 1.5 V.

4 Benches
---------

4.1 Start-up time step at the cold corner
    The startup bench stopped with 'timestep too small' at slow_cold during
    the supply ramp. A maximum step of 10 ns on the transient lets it run at
    every corner.

4.2 Trim search output split across lines
    The trim bench read ngspice's standard output and standard error from
    one stream, and the two interleaved so that a figure line was cut in
    two. Each ngspice run now writes the two streams to separate files.

4.3 Channel CPU time missing from the log
    The channel deck first ended its run with 'rusage totaltime', which
    ngspice 45 does not know and skips without a message, so the measurement
    script found no analysis time and the bench gave no figures. The deck
    now uses 'rusage time', which prints the total analysis time.

4.4 Leak bench time axis
    With the shifters in the leak bench, their nanosecond edges at reltol
    1e-6 made time steps that ten printed digits could not separate, and
    the script stopped on a time column that did not rise strictly. The
    deck prints 15 digits.

4.5 Stress deck and the kit's buffer
    The first stress deck gave sg13g2_buf_1 its supplies before its pins,
    and ngspice refused the instance. The kit's port order is X A VDD VSS.

4.6 Cf replica read with deck parameters
    The channel deck first measured its Cf replica between times written as
    deck parameters, which a control block cannot evaluate, so the measure
    failed and the run gave no figures. The replica ramp and its window are
    now written as numbers.

4.7 Time step at the reset of the 10 pF range
    The first channel_10p run stopped with 'timestep too small' at typical,
    150 ns into the reset after its 40 nA cycle. S1 closes there on 10 pF
    charged by 0.4 V, the summing node is pulled down and the folding nodes
    swing by more than a volt while the OTA slews. Neither 10 ns printed
    steps, 10 ns input edges nor a lower integration order helped. A
    maximum step of 10 ns on the transient, as in the startup bench, lets
    every cycle run, for 97 s of CPU at typical on the schematic.

4.8 Time step of the stress bench at fast_hot_low
    The stress bench in the 10 pF range stopped with 'timestep too small' at
    the fast_hot_low crossing (ff, 3.0 V, 70 C), 300 ns into the reset after
    its 100 nA cycle, for the same reason as in 4.7. Its transient now holds
    the step to 10 ns as well.

4.9 Crossing figures cut from the printed line
    With the first samples of CDS among its measures, the channel bench's
    line from signoff sim was cut before the figures of its script, and the
    crossing table showed them as not printed. crossings/summary.py now
    reads the script's figures from the run folder's post.log as well.

4.10 Sequencer output edge at the first fall of reset_on
    With the clock made inside the d_cosim wrapper and an output delay of
    300 ps, the channel bench stopped with 'timestep too small' in several
    runs. On the schematic leaves it stopped at slow_cold with xtrtol 7, and
    at typical and fast with xtrtol 3. With the drawn leaves at typical it
    stopped at the first fall of reset_on (14.7514 us) with xtrtol 3, with
    xtrtol 3 and a 10 ns step limit, and without xtrtol. xtrtol 7 with a
    10 ns step limit ran, but cost 187 s of CPU at slow_cold on the
    schematic leaves against 104 s for the fix below. d_cosim
    cannot step back in time. When the sequencer's output changes inside an
    analog step, it breaks the step a third of its output delay after the
    clock edge and sends the output at the full delay, so at 300 ps the two
    time points lay 0.2 ns apart, and ngspice then accepted point after
    point at the output edge without advancing. A deck holding only the
    sequencer, one buffer and one shifter stalled the same way, and ran with
    any delay from 400 ps up. The delay is now 1 ns, still a flip-flop's
    clock-to-output time, with xtrtol 7. All four corners then ran with
    every leaf extracted, and on the schematic leaves every step stayed
    within 0.034 mV of the bench with the analog clock.

4.11 Trim search time with the leaves extracted
    With every leaf extracted, each of the 30 trim samples ran for about
    131 s (3930 s in all, from the time stamps of the run folders of the CI
    run of commit 1519e1f), and that CI run took 34 minutes. In a run of
    one sample's deck by hand, each of the 64 operating points of the
    search started from scratch and needed about 1,400 Newton iterations,
    because direct iteration does not converge from zero in this circuit
    and gmin stepping takes over. The search is now one DC sweep of a bench source vcode
    whose bit levels move linearly from one code to the next, in 40 steps,
    so that each point starts from the last solution. A sample then takes
    about 20 s, and all 30 samples gave the same codes and figures within
    4 nV. With 10 steps a code the sweep stopped at a code it could not
    reach, so the script checks the number of sweep points and the code at
    which each row was read.

5 Layout rule script
--------------------

5.1 Slow contact search
    Checking each substrate tie for a contact went through every flattened
    contact and took 9 s on a large kit layout. The contacts under each tie
    are now searched through the hierarchy, which stops at the first hit.

5.2 Reach re-merged before it grew
    The circle of reach took 1.1 s because KLayout merged the pieces again
    before growing them. The pieces are now marked as not to be merged, which
    gives the same area in 0.37 s.

5.3 Polygon asked for its centre
    The report of an LU.b violation asked a polygon for its centre, which
    only a box has, and the script crashed. The tests caught it, and each
    area is now reported by its bounding box.

6 Drawn core
------------

6.1 Devices drawn incomplete
    A procedure of the layout script named port replaced Magic's own port
    command, which the kit's generators call. Every device came out without
    its n-well and with most of its Metal1, and LVS saw 126 nets. The
    procedure is now pin_label, and the script notes that no procedure may
    take the name of a Magic command.

6.2 Metal1 area of the switch devices
    The unused bottom gate contacts of the 0.5 um switch devices carried
    0.074 um2 of Metal1 each, under the M1.d area. They are now generated
    with botc 0.

6.3 Core configuration without the other blocks
    ota_dc stopped with 'unknown subckt kerint_bias' in the core's own
    configuration, which lists kerint_core alone. The deck includes the
    bias, trim DAC and follower from cells/, and signoff drops those copies
    in the channel configuration.

6.4 Generator box left in its own cell
    After a device was generated the box stayed in the generated cell, so
    the next placement put nothing down. The script reloads the top cell and
    resets the box after each generation.

6.5 Shifters in the DC sweep
    With the protected shifters driving the switch gates in ota_dc, the
    operating point failed gmin and source stepping at slow and slow_cold,
    and at typical the sweep read a gain of 0 dB, because the latches give
    the DC sweep no unique operating point. ota_dc straps the gates through
    resistors again, and the leak bench keeps the shifters, where the off
    level of S1 matters.

6.6 Range switch wiring at other widths
    The first wiring of the range switch ran its tracks across the stripes
    at fixed heights and gave its ref tap a fixed place. With xrange at 2
    or 5 um the tap stood out of the shrunken well, which broke DRC and
    LU.b, and with xpark at 1 um the plate via missed its stripe, which
    broke LVS. Every stripe now leaves downwards below the channels, and
    the well and the tap follow the taller device. At 30 um the top of
    xrange then lay beyond LU.a's 20 um from a 3 um tap, so the tap grows
    with the device up to 12 um. DRC, LVS and make rules pass with xrange
    at 0.3, 1, 2, 5, 10, 20 and 30 um and with xpark at 0.3, 1, 2, 4, 10
    and 20 um.

6.7 Floating plate in the DC sweep
    ota_dc first strapped the range switch in the 1 pF range, where xpark
    is off in the lower half of the swing and plate has no DC path. At
    typical the operating point converged only by ngspice's transient
    fallback, and the gain of the extracted core dipped near 0.61 V, which
    gave a least gain of 86.8 dB instead of 87.3 dB (signoff run of
    signoff/kerint_core.toml). ota_dc now holds the core in the 10 pF range,
    where xrange joins plate to sum, and reads 87.3 dB at typical again.


7 Channel model
---------------

7.1 Last step of reset integrated
    The first model advanced its state at an edge of reset_on after the
    phase had already changed, so the last step of each reset was
    integrated as if S1 were open. With the ideal parameters a 5 nA,
    100 us cycle ended 0.5 mV low (tb/kerint_model_tb.sv with
    tests/cases/model_ideal.txt). The model now advances in the phase and
    with the current that held since the last event, and changes both only
    after the call.

7.2 Shifters in the swing sweep
    The open-loop sweep of the core for the swing limit failed gmin and
    source stepping with the level shifters on the switch gates, as in
    6.5. The swing deck of benches/model.py straps the gates through
    resistors.

7.3 No sample at hold
    With the integrate-state noise drawn as a process over time, the
    model first lost its event at the rise of hold, so aout was brought up
    only by its 100 ns tick. The logic bench, whose hold rises between two
    ticks, read aout 50 ns stale and failed 27 checks at the shortest
    periods. The model advances its state at the rise of hold again, where
    the ADC samples.

7.4 Records in a relative folder
    model/records.py stopped at its first model run with vvp unable to
    open its image, because the Icarus runner named the image relative to
    the current folder and then ran vvp in the run folder, which
    records.py gives as build/records/runs. The runner now names the image
    by its absolute path.

7.5 Swing sweep on the extracted core with Crange
    With Crange in the core, the model bench's open-loop sweep of the
    extracted core fell back to a transient operating point, at typical with
    the core in the 1 pF range and at every corner in the 10 pF range. In the
    1 pF range the park switch opens in the lower half of the swing and
    leaves plate with no DC path, so the sweep now holds the core in the
    10 pF range, where plate is sum. There the points with out near ground
    still failed, in both directions of the sweep, and a nodeset did not
    help. Newton iteration limits of 1000 (itl1 and itl2) let every point
    converge at every corner.

8 Logic bench
-------------

8.1 Unknown test on a concatenation
    Icarus 13 gave 0 for !$isunknown({reset_on, shunt_on, hold}) when the
    concatenation was passed as a function argument, so the reset test
    counted every sample as unknown. The test now looks at one output at a
    time.

8.2 Keywords as names
    Signals named within, edge and until broke the parse of the logic
    bench, because they are SystemVerilog keywords. They were renamed.

8.3 Function with an inout argument
    Icarus refuses inout arguments of functions. The helper of the logic
    bench that needed one became a task.

8.4 Name of an enumeration in an array
    Icarus 13 stopped the logic bench with a compiler error when name() was
    called on an element of the array that lists the planned changes of
    cds by phase. The element is now copied into a variable of the
    enumeration first.

8.5 Reset test with cds unconnected
    Once kerint_seq had its cds input, the reset test stalled in its first
    round with no fall of hold, because its instance did not connect the
    pin yet. Icarus left cds at z, the first edge of the reset took x into
    the sequencer, the least integration length became unknown and the
    integration never ended. The test now drives cds, x while rst_n is low
    and known before the release.

9 Planted faults
----------------

9.1 Narrow switches drawn with the finger geometry
    The first layout of the 0.3u S1a and S1b in tests/faults/
    tswitch_s1_narrow.patch placed its risers as for the wider fingers, but
    the kit's generator puts the drain and source stripes of a 0.3u device
    at y - 0.175 to y - 0.015 and the top gate contact at y + 0.275. The out
    riser and both gate risers missed their metal, and LVS of the patched
    core failed. The risers now start at the stripe centre and at the gate
    contact.

9.2 Narrow switches and the Metal1 rules
    The same draft broke M1.b, with the source via too near the gate
    contact pad, and M1.d on the contacts left on their own. The source via
    moved down and the drain risers moved out from the device axis. DRC
    and LVS of the patched core then passed.

9.3 Gap fault after the CDS floor
    tests/faults/seq_gap_zero_kept.patch no longer applied once the
    sequencer had its CDS floor, because its context held the old comment
    and assignments. It was written again against the new lines. With the
    bench that starts each case with cds low and high and changes cds in
    every phase, it gives 58 failed checks instead of 32.


10 Drawn leaves
---------------

10.1 Gate stubs beside their contacts
    The first drawing of the level shifters joined each gate at the place
    where the device was asked for, but the kit's generator puts the channel
    of a device made with botc 0 0.095 um below the origin it is given, so
    the gate stubs missed the contacts. The shifter and trim DAC scripts now
    place each device with that offset.

10.2 Well tie beside the rail diode
    In the first shifter cells a tie beside the rail diode broke TGO.b. The
    tie moved 0.2 um away, and DRC of both cells then passed.

10.3 Metal1 notch at a shifter via
    A via in the first shifter cells left a Metal1 notch narrower than
    M1.b. The via moved 0.25 um.

10.4 Trim DAC unit count
    LVS of the first trim DAC found a device of 88 um where the schematic
    has the 80 um reference diode, because the list of rows that places the
    units held too many diode units. The list was corrected, and LVS then
    matched.

10.5 Metal1 at the trim DAC's landing pads
    The first Metal1 bridges from each unit's gate contact to its stripe
    left 56 notches narrower than M1.b, 0.05 um wide, beside the via landing
    on the stripe's middle. Each bridge now begins lower and covers the
    landing.

10.6 Guard devices beside the steering switches
    The first placement of the guard devices xg0 to xg5 beside the steering
    switches xt0 to xt5 broke TGO.f of the thick gate oxide. The guard
    devices moved away from the switches until DRC passed.

10.7 Coupling between the bit lines
    The tracks of the middle rows of the trim DAC first ran side by side,
    and the extraction showed 14 to 17 fF between the sources of
    neighbouring bits, which hold 10 to 70 fF each. Code edges kicked the
    sources of the other bits by up to 0.15 V. vdd tracks between the drain
    tracks bring each pair below 1.6 fF for 700 um2 of extra area.

10.8 Transient DNL bench
    The first DNL deck stepped the 64 codes in one transient and stopped
    with 'timestep too small'. benches/dac_dnl.sp now takes one operating
    point for each code with the folding nodes held at their operating
    voltages, so that the row has no transient at all.

10.9 Bottom gate contacts of the follower
    The follower and its source were first generated with both gate
    contacts, and the unused bottom contacts broke M1.d. They are now
    generated with botc 0, as the switches of the core are.

11 Channel macro
----------------

11.1 Kit cells of equal names in two leaves
    The leaves share kit cells of equal names, and Magic writes a cell's
    wells and implants where it is used, so the GDS records of such a cell
    differ between leaves. Read with gds readonly and gds unique, the
    renamed cells came out of layout/kerint.tcl as broken GDS records
    (Expected ENDSTR record but got BGNSTR). The leaves are now read as
    layout, and a kit cell met again keeps its first definition, which the
    generator names by its parameters. The macro's LVS matched.

11.2 Wire loads in the macro's schematic
    signoff's LVS of the macro failed every cparasitic of kerint_wires as an
    ideal element that cannot be drawn, both inside the subcircuit and
    typed straight into the channel top. The macro's configuration reads
    cells/kerint_wires_drawn.spice, an empty kerint_wires, in place of the
    estimates, and every other deck still reads the estimates from
    cells/kerint_wires.spice.

11.3 TopMetal2 plane wider than 30 um
    The first vss plane was one sheet of TopMetal2 over the lower row and
    broke Slt.c, which allows no TopMetal2 wider than 30 um without slits,
    while Slt.e1 allows no slit over a MIM. vss is now a comb of teeth up
    to 25 um wide, 5.1 um apart for TM2.bR, one tooth over each column of
    the MIM array.

11.4 Notches at the trim pins
    The via landings on the trim DAC's pins left 0.05 um notches against
    the pins' narrower tops and broke M3.b 12 times. Each pin's top is now
    filled out to its full width under the landing.

11.5 foldp landing beside the DAC's Metal3
    The first foldp stack on the DAC's foldp track stood 0.11 um from a
    Metal3 trunk of the DAC (M3.b). It moved 3.4 um east along the track,
    clear of the trunks and of the trim pins' Metal4 lines.

11.6 sw_b via beside out's track
    sw_b leaves the core on a Metal2 track 0.22 um from out's, too near for
    a 0.4 um via landing (M2.b). A Metal2 stub now carries sw_b 1 um up
    before its stack.

11.7 vddd landing beside a Metal1 notch
    The vddd stack on each shifter's input pad stood beside a small Metal1
    shape of the pad and broke M1.b three times. It moved 1.5 um along the
    pad.

11.8 Gate lines beside the shifters' capacitors
    The top switch-gate line ran 0.4 um below the Metal5 plates of the
    shifters' decoupling capacitors, which are wider than 5 um, and broke
    M5.f. The four lines moved 0.6 um lower.

11.9 out and park_b near their estimates
    The first extraction of the macro gave out 97.9 fF of top-level
    capacitance against its 60 fF estimate, mostly the TopMetal2 shield
    over the Cc array, whose top plates are on out, and park_b 29.6 fF
    against 30 fF on the longest gate line. The estimate of out is now
    120 fF, within the architecture's 200 fF budget, and the range shifter,
    which drives two gate lines, moved next to the trim DAC, where its
    lines are shortest.

11.10 LEF with open layers and no pins
    Magic's lef write -hide covered each layer only over its own shapes,
    and the labels read back from the GDS were no ports, so the first LEF
    had no pin and left all seven routing layers partly open.
    layout/kerint_lef.tcl now makes the labels ports, paints Magic's
    obstruction layers over the whole outline and writes -hide -pinonly, so
    that each pin is its labelled square at the edge.

11.11 Leaf nodes named by device terminals
    The top cell's extraction names some leaf nodes by a device terminal
    inside the leaf (xcore/xs1a/G) rather than by the leaf's port label, so
    layout/wiring.py first found no terminal xcore/sw_b. It now joins the
    names that each leaf's own .ext gives one node.

11.12 Slow corner of the macro bench
    The first macro_step deck stopped at slow on 'timestep too small' at the
    start of the third reset, where foldn swings by 1.4 V in 30 ns (a run on
    the channel's schematic through signoff sim). A 10 ns step limit did not
    help. chgtol of 1 fF in the deck let all four corners run for the same
    CPU time.
