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
     - 0.9896
     - 0.8986
     - 0.9003
     - 1.1
   * - 1 pF, single sample
     - INL (mV)
     - 0.03874
     - 0.04174
     - 0.03895
     - 0.08574
   * - 1 pF, single sample
     - pedestal (mV)
     - 5.354
     - 4.702
     - 4.389
     - 6.273
   * - 1 pF, single sample
     - gain error (%)
     - -2.085
     - -2.2
     - -2.004
     - -2.064
   * - 1 pF, single sample
     - noise at 70 C (mV)
     - 0.4118
     - 0.3755
     - 0.3755
     - 0.4564
   * - 1 pF, CDS
     - CDS step at 10 nA (V)
     - 0.9614
     - 0.8744
     - 0.8749
     - 1.067
   * - 1 pF, CDS
     - INL (mV)
     - 0.03695
     - 0.03605
     - 0.03937
     - 0.08547
   * - 1 pF, CDS
     - zero (cds_zero) (mV)
     - 0.2356
     - 0.3104
     - 0.1549
     - 0.1963
   * - 1 pF, CDS
     - gain error (%)
     - -1.213
     - -1.205
     - -1.154
     - -1.271
   * - 1 pF, CDS
     - noise at 70 C (mV)
     - 0.2247
     - 0.2093
     - 0.2093
     - 0.2434
   * - 10 pF, single sample
     - full-scale step (V)
     - 0.9962
     - 0.9054
     - 0.906
     - 1.107
   * - 10 pF, single sample
     - INL (mV)
     - 0.01637
     - 0.04968
     - 0.05184
     - 0.04268
   * - 10 pF, single sample
     - pedestal (mV)
     - 0.5372
     - 0.4465
     - 0.4147
     - 0.6358
   * - 10 pF, single sample
     - gain error (%)
     - -0.9454
     - -0.9903
     - -0.9409
     - -0.9437
   * - 10 pF, single sample
     - noise at 70 C (mV)
     - 0.1313
     - 0.126
     - 0.126
     - 0.1375
