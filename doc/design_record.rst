.. ============================================================================
.. design_record.rst  operating point of the OTA and bias
.. ============================================================================

kerint design record
====================

1 Operating point
-----------------

The figures in this record come from one operating-point simulation of the
schematic at the typical corner (tt, 3.3 V, 27 C), made by design/record.py.
The OTA sits in the conditions of the ota_dc bench: kerint_core with S1 open
and S2 closed, kerint_bias fed by 5 uA, the trim DAC at code 32, the
follower with its 5 pF load, and the servo holding the output at 1.1 V.
No extracted layout was simulated for this record.

The OTA figures that the architecture budgets are listed below.

=========================================  ==========
Figure                                     Typical
=========================================  ==========
Tail current                               11.96 uA
Sink current, each side                    8.50 uA
Output branch current                      2.07 uA
Input pair transconductance gm1            108.2 uS
(gm_sink + gm_top)/gm1                     0.67
Folding nodes foldp, foldn                 0.270 V, 0.268 V
Common source of the pair                  2.259 V
=========================================  ==========

2 OTA devices
-------------

The table gives each OTA device with its size and its operating point.
The sizes come from the gm/ID lookup of design/gmid/size_ota.py on the
sg13_hv tables that design/gmid/build_tables.py builds, and the gm/ID
column shows where each device sits in the circuit. Voltages are given
as magnitudes.

======  =========================  ====  ======  ======  ==  =======  ===========  =======  =========
Device  Role                       Type  W (um)  L (um)  ng  ID (uA)  gm/ID (1/V)  VDS (V)  VDSAT (V)
======  =========================  ====  ======  ======  ==  =======  ===========  =======  =========
xtail   tail source                PMOS  9.6     2       1   11.96    4.6          1.04     0.29
xinp    input device, inp          PMOS  140     1.5     14  5.98     18.1         1.99     0.11
xinn    input device, inn          PMOS  140     1.5     14  5.98     18.1         1.99     0.11
xsinkp  sink, foldp                NMOS  19      6       2   8.50     7.4          0.27     0.23
xsinkn  sink, foldn                NMOS  19      6       2   8.50     7.4          0.27     0.23
xcasnp  NMOS cascode, mirror side  NMOS  27      4       3   2.07     16.5         1.94     0.13
xcasnn  NMOS cascode, output side  NMOS  27      4       3   2.07     16.3         0.83     0.13
xtopp   mirror top, diode side     PMOS  3.2     4       1   2.07     4.5          0.42     0.30
xtopn   mirror top, output side    PMOS  3.2     4       1   2.07     4.5          0.42     0.30
xcaspp  PMOS cascode, diode side   PMOS  4       1       1   2.07     9.5          0.66     0.17
xcaspn  PMOS cascode, output side  PMOS  4       1       1   2.07     9.5          1.78     0.17
======  =========================  ====  ======  ======  ==  =======  ===========  =======  =========

3 Bias devices
--------------

The bias block sinks the 5 uA bench current and draws four further
branches of 5 uA from vdd, 25.1 uA in all. Its output voltages
are given below.

======  ==========
Net     Typical
======  ==========
vbp     2.232 V
vbpc    1.883 V
vbn     0.818 V
vbnc    0.970 V
======  ==========

The bias devices and their operating points are listed below.

======  =====================  ====  ======  ======  ==  =======  ===========  =======  =========
Device  Role                   Type  W (um)  L (um)  ng  ID (uA)  gm/ID (1/V)  VDS (V)  VDSAT (V)
======  =====================  ====  ======  ======  ==  =======  ===========  =======  =========
xna1    reference diode        NMOS  4       4       1   5.02     5.8          0.92     0.28
xna2    stacked cascode diode  NMOS  20      1       2   5.02     19.1         0.87     0.12
xnb1    vbp branch mirror      NMOS  4       4       1   5.02     5.8          0.92     0.28
xnb2    vbp branch cascode     NMOS  20      1       2   5.02     19.2         1.31     0.12
xpb     vbp diode (unit)       PMOS  4       2       1   5.02     4.6          0.42     0.29
xpbc    vbp diode cascode      PMOS  10      1       1   5.02     9.5          0.65     0.17
xnd1    vbpc branch mirror     NMOS  4       4       1   5.02     5.8          0.92     0.28
xnd2    vbpc branch cascode    NMOS  20      1       2   5.02     19.1         0.97     0.12
xpd     vbpc diode             PMOS  2.5     4       1   5.02     2.6          1.42     0.49
xpc     vbnc branch source     PMOS  4       2       1   5.02     4.6          0.42     0.29
xpcc    vbnc branch cascode    PMOS  10      1       1   5.02     9.5          1.91     0.17
xnc     vbnc diode             NMOS  3       4       1   5.02     5.2          0.97     0.31
xpe     vbn branch source      PMOS  4       2       1   5.02     4.6          0.42     0.29
xpec    vbn branch cascode     PMOS  10      1       1   5.02     9.5          2.06     0.17
xnec    vbn diode cascode      NMOS  63      4       7   5.02     16.1         0.55     0.13
xne     vbn diode              NMOS  11.4    6       2   5.02     7.4          0.27     0.23
======  =====================  ====  ======  ======  ==  =======  ===========  =======  =========

4 Budgets of the bias replicas
------------------------------

The drawn bias block has its own configuration, signoff/kerint_bias.toml,
whose row bias_copy_error_pct loads the block with replicas of the stages
that it feeds, at the voltages that they see in the channel, and takes the
worst distance of a replica's current from its design value. Its limit is
10 %, the budget of architecture section 10, for every replica at every
corner. The replicas and their budgets are listed below, and the README
gives the measured figures.

=================  =================  =========  ==============  ====================================
Stage              Replica            Bias line  Design current  Drain voltage
=================  =================  =========  ==============  ====================================
OTA tail           PMOS 9.6u/2u       vbp        12 uA           pair common source, and vdd - 0.45 V
OTA sinks          NMOS 19u/6u, ng 2  vbn        8.5 uA          folding nodes
OTA NMOS cascodes  NMOS 27u/4u, ng 3  vbnc       2.1 uA          OTA output 0.44 to 1.6 V
follower source    PMOS 16u/2u, ng 4  vbp        20 uA           aout 1.1 to 2.6 V
=================  =================  =========  ==============  ====================================
