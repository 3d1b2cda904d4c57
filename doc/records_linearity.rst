Linearity through the channel model
===================================

This page is written by model/records.py, run as ``model/records.py linearity build/records --plot doc/records_linearity.png``.
Every figure comes from the model, with the parameters that the model bench
derived from block simulations of the extracted core at each corner.

1 Method
--------

The model runs 100 cycles at currents spaced evenly on a log scale from
0.1 to 10 nA, at each period, with trim code 32 and its
noise off. A straight line is fitted to the steps of the cycles whose ideal
step I·T/(1 pF) lies within the 1 V full scale and that did not reach the swing
limit. INL is the largest distance of those steps from the line. The
model's transfer is straight apart from the follower's curve and the swing
limit, so its INL shows the follower alone. The OTA's gain over the swing is
not in the model, and the channel bench measures it on transistors.

2 Results
---------

The table lists each corner and period. Rows with an INL above the channel's 2.5 mV
limit are marked. That limit is specified at 100 us only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Period (cycles)
     - Cycles fitted
     - Cycles clipped
     - Slope (V/pC)
     - Intercept (mV)
     - INL (mV)
     - Above limit
   * - typical
     - 100
     - 100
     - 0
     - 0.9085
     - 5.30
     - 0.001
     - no
   * - typical
     - 250
     - 100
     - 0
     - 0.9604
     - 5.30
     - 0.003
     - no
   * - typical
     - 500
     - 100
     - 0
     - 0.9777
     - 5.30
     - 0.007
     - no
   * - typical
     - 1000
     - 100
     - 0
     - 0.9864
     - 5.29
     - 0.008
     - no
   * - typical
     - 2000
     - 85
     - 6
     - 0.9907
     - 5.29
     - 0.009
     - no
   * - typical
     - 4000
     - 70
     - 21
     - 0.9929
     - 5.29
     - 0.010
     - no
   * - slow
     - 100
     - 100
     - 0
     - 0.8133
     - 4.67
     - 0.004
     - no
   * - slow
     - 250
     - 100
     - 0
     - 0.8681
     - 4.67
     - 0.017
     - no
   * - slow
     - 500
     - 100
     - 0
     - 0.8865
     - 4.66
     - 0.037
     - no
   * - slow
     - 1000
     - 100
     - 0
     - 0.8958
     - 4.64
     - 0.051
     - no
   * - slow
     - 2000
     - 85
     - 5
     - 0.9003
     - 4.63
     - 0.044
     - no
   * - slow
     - 4000
     - 70
     - 20
     - 0.9026
     - 4.62
     - 0.035
     - no
   * - slow_cold
     - 100
     - 100
     - 0
     - 0.8291
     - 4.40
     - 0.004
     - no
   * - slow_cold
     - 250
     - 100
     - 0
     - 0.8747
     - 4.40
     - 0.016
     - no
   * - slow_cold
     - 500
     - 100
     - 0
     - 0.8900
     - 4.39
     - 0.037
     - no
   * - slow_cold
     - 1000
     - 100
     - 0
     - 0.8977
     - 4.37
     - 0.056
     - no
   * - slow_cold
     - 2000
     - 85
     - 4
     - 0.9015
     - 4.36
     - 0.049
     - no
   * - slow_cold
     - 4000
     - 70
     - 19
     - 0.9034
     - 4.35
     - 0.040
     - no
   * - fast
     - 100
     - 100
     - 0
     - 1.0183
     - 6.21
     - 0.000
     - no
   * - fast
     - 250
     - 100
     - 0
     - 1.0701
     - 6.21
     - 0.001
     - no
   * - fast
     - 500
     - 100
     - 0
     - 1.0874
     - 6.21
     - 0.001
     - no
   * - fast
     - 1000
     - 100
     - 0
     - 1.0960
     - 6.21
     - 0.037
     - no
   * - fast
     - 2000
     - 85
     - 8
     - 1.1003
     - 6.21
     - 0.037
     - no
   * - fast
     - 4000
     - 70
     - 23
     - 1.1025
     - 6.22
     - 0.034
     - no
