.. This table is written by doc/results.py from one signoff run; edit the script, not the table.

.. list-table::
   :header-rows: 1

   * - Mode
     - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - 1 pF, single sample
     - full-scale step (V)
     - 0.9897
     - 0.8988
     - 0.9004
     - 1.1
   * - 1 pF, single sample
     - INL (mV)
     - 0.03879
     - 0.04121
     - 0.03874
     - 0.08653
   * - 1 pF, single sample
     - pedestal (mV)
     - 5.356
     - 4.703
     - 4.39
     - 6.274
   * - 1 pF, single sample
     - gain error (%)
     - -2.07
     - -2.182
     - -1.989
     - -2.051
   * - 1 pF, single sample
     - noise at 70 C (mV)
     - 0.4134
     - 0.3771
     - 0.3771
     - 0.4582
   * - 1 pF, CDS
     - CDS step at 10 nA (V)
     - 0.9615
     - 0.8744
     - 0.8749
     - 1.067
   * - 1 pF, CDS
     - INL (mV)
     - 0.03663
     - 0.03658
     - 0.03963
     - 0.08447
   * - 1 pF, CDS
     - zero (cds_zero) (mV)
     - 0.2244
     - 0.2966
     - 0.1471
     - 0.1863
   * - 1 pF, CDS
     - gain error (%)
     - -1.211
     - -1.201
     - -1.152
     - -1.269
   * - 1 pF, CDS
     - noise at 70 C (mV)
     - 0.2266
     - 0.2111
     - 0.2111
     - 0.2453
   * - 10 pF, single sample
     - full-scale step (V)
     - 0.9962
     - 0.9054
     - 0.9061
     - 1.107
   * - 10 pF, single sample
     - INL (mV)
     - 0.01542
     - 0.05026
     - 0.05258
     - 0.04568
   * - 10 pF, single sample
     - pedestal (mV)
     - 0.5379
     - 0.4471
     - 0.4156
     - 0.6358
   * - 10 pF, single sample
     - gain error (%)
     - -0.9429
     - -0.9873
     - -0.9385
     - -0.9419
   * - 10 pF, single sample
     - noise at 70 C (mV)
     - 0.1334
     - 0.1281
     - 0.1281
     - 0.1396
