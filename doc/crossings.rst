.. ============================================================================
.. crossings.rst  channel benches at the crossings of the ranges
.. ============================================================================

kerint crossings
================

1 Crossings
-----------

The four corners of the sign-off hold process, supply, temperature and the
passive spreads together in fixed pairs. The specification's ranges also
allow the crossings below, and each block's shortest bench was run once at
each of them before the corners were counted as closed. The crossings are
kept in crossings/kerint_crossings.toml, outside signoff/, so that CI does
not run them.

The table lists the four crossings.

=============  =======  ======  ===========  ========  ======================================
crossing       process  vdd     temperature  passives  purpose
=============  =======  ======  ===========  ========  ======================================
slow_cold      ss       3.0 V   0 C          wcs       slow and cold, the CI corner of the name
fast_hot_low   ff       3.0 V   70 C         bcs       fast and hot at low supply
slow_hot_bcs   ss       3.0 V   70 C         bcs       deepest swing on the weakest devices
fast_cold_wcs  ff       3.6 V   0 C          wcs       Cf and Cc at 1.1 times on fast devices
=============  =======  ======  ===========  ========  ======================================

vddd is 1.08 V at 3.0 V and 1.32 V at 3.6 V. The leak and noise benches run
at 70 C at the process, supply and passives of each crossing, as in the
sign-off, so slow_cold gives their figures at ss, 3.0 V and 70 C.

2 Run
-----

Every figure below comes from one run of

    make -k -j4 crossings

on this tree, which runs `signoff sim crossings/kerint_crossings.toml BENCH
--corner CROSSING` for each bench at each crossing in its own folder under
build/crossings and writes the table from the logs and the run folders with
crossings/summary.py. The stress bench was run again at the four crossings
with its 10 ns step, by the same make rule. kerint_core, with the range
switch and Crange, is simulated from its extracted netlist and every other
block from its schematic. The channel benches are the full ones, with seven
currents, so that the INL is known at each crossing, and every bench runs at
each setting of range10 that a row asks for. The run took about 25 minutes
of wall time on 8 cores.

3 Figures
---------

The table gives the printed figures of each bench at each crossing.

.. include:: crossings_table.rst

4 Findings
----------

Every block works at every crossing, and every row of the specification and
of the project's own holds there, in both ranges and with CDS. The
channel's full_scale_step_typical and full_scale_step_10p_typical rows,
which are held at the typical corner alone, are printed as missed at each
crossing because signoff sim applies every row to the corner that it is
given. Their wider rows, full_scale_step and full_scale_step_10p (0.85 to
1.15 V), hold at all four crossings.

The deepest swing is reached at slow_hot_bcs, where Cf at bcs makes the
10 nA step 1.096 V at the follower. There the OTA gives at least 86.4 dB
over 0.6 to 1.6 V and at least 69.0 dB over the wider range of 0.44 to
1.6 V, with 70 dB held down to 0.445 V (out_low_v). The INL of the seven
steps is 0.055 mV against 2.5 mV, so the lower gain at the bottom of the
swing costs no linearity and the OTA was not changed. fast_hot_low keeps at
least 72.0 dB over 0.44 to 1.6 V, with an INL of 0.081 mV.

In the 10 pF range the reset margin stays between 77.3 and 78.3 deg and the
integrate-state margin between 86.7 and 87.0 deg, the leakage is at most
0.043 pA and the noise at most 0.142 mV. The CDS zero is at most 0.38 mV and
the CDS noise at most 0.25 mV, against 1 and 0.3 mV.

The largest oxide voltage is 3.06 V at fast_cold_wcs, below the 3.3 V of
the stress_v row. The stress bench in the 10 pF range first stopped with
'timestep too small' at fast_hot_low, and its transient now holds its step
to 10 ns (doc/failures.rst 4.8); the figures above come from that bench. No
block needed a repair at a crossing, so no crossing was added as a row of
the project's own and none is listed in signoff/pending.
