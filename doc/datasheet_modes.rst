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
     - 0.8987
     - 0.9004
     - 1.1
   * - 1 pF, single sample
     - INL (mV)
     - 0.03821
     - 0.03753
     - 0.03626
     - 0.09179
   * - 1 pF, single sample
     - pedestal (mV)
     - 5.307
     - 4.654
     - 4.36
     - 6.211
   * - 1 pF, single sample
     - gain error (%)
     - -2.073
     - -2.183
     - -1.991
     - -2.052
   * - 1 pF, single sample
     - noise at 70 C (mV)
     - 0.4131
     - 0.3769
     - 0.3769
     - 0.4576
   * - 1 pF, CDS
     - CDS step at 10 nA (V)
     - 0.9615
     - 0.8744
     - 0.8749
     - 1.067
   * - 1 pF, CDS
     - INL (mV)
     - 0.03363
     - 0.03584
     - 0.04221
     - 0.08247
   * - 1 pF, CDS
     - zero (cds_zero) (mV)
     - 0.2244
     - 0.2937
     - 0.1457
     - 0.1863
   * - 1 pF, CDS
     - gain error (%)
     - -1.211
     - -1.202
     - -1.152
     - -1.27
   * - 1 pF, CDS
     - noise at 70 C (mV)
     - 0.2274
     - 0.2119
     - 0.2119
     - 0.2461
   * - 10 pF, single sample
     - full-scale step (V)
     - 0.9962
     - 0.9054
     - 0.9061
     - 1.107
   * - 10 pF, single sample
     - INL (mV)
     - 0.01584
     - 0.04958
     - 0.05205
     - 0.04237
   * - 10 pF, single sample
     - pedestal (mV)
     - 0.5328
     - 0.4426
     - 0.4154
     - 0.6316
   * - 10 pF, single sample
     - gain error (%)
     - -0.9427
     - -0.9862
     - -0.938
     - -0.9415
   * - 10 pF, single sample
     - noise at 70 C (mV)
     - 0.1348
     - 0.1295
     - 0.1295
     - 0.1411
