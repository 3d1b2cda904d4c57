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
