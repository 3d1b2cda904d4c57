Linearity through the channel model
===================================

This page is written by model/records.py, run as ``model/records.py linearity build/records --plot doc/records_linearity.png``.
Every figure comes from the model, with the parameters that the model bench
derived from block simulations of the extracted core at each corner.

1 Method
--------

The model runs 100 cycles at currents spaced evenly on a log scale from
0.1 to 10 nA, at each period, with trim code 32, the 1 pF
range and its noise off. Each cycle is read at hold, the single sample, and
at first and hold, first coming 32 clock cycles after the fall of reset_on. The
CDS result is the output at first less the output at hold. A straight line is
fitted to the steps of the cycles whose ideal step, I·T/(1 pF) for the single
sample and I·(T - 3.2 us)/(1 pF) for the CDS result, lies within the 1 V full scale
and that did not reach the swing limit. INL is the largest distance of those
steps from the line. The model's transfer is straight apart from the
follower's curve and the swing limit, so its INL shows the follower alone.
The OTA's gain over the swing is not in the model, and the channel bench
measures it on transistors.

2 Results
---------

2.1 Single sample
~~~~~~~~~~~~~~~~~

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
     - 0.9062
     - 5.31
     - 0.001
     - no
   * - typical
     - 250
     - 100
     - 0
     - 0.9585
     - 5.31
     - 0.003
     - no
   * - typical
     - 500
     - 100
     - 0
     - 0.9760
     - 5.31
     - 0.007
     - no
   * - typical
     - 1000
     - 100
     - 0
     - 0.9847
     - 5.30
     - 0.008
     - no
   * - typical
     - 2000
     - 85
     - 6
     - 0.9891
     - 5.30
     - 0.009
     - no
   * - typical
     - 4000
     - 70
     - 21
     - 0.9912
     - 5.29
     - 0.009
     - no
   * - slow
     - 100
     - 100
     - 0
     - 0.8113
     - 4.68
     - 0.004
     - no
   * - slow
     - 250
     - 100
     - 0
     - 0.8665
     - 4.68
     - 0.017
     - no
   * - slow
     - 500
     - 100
     - 0
     - 0.8850
     - 4.67
     - 0.037
     - no
   * - slow
     - 1000
     - 100
     - 0
     - 0.8944
     - 4.65
     - 0.051
     - no
   * - slow
     - 2000
     - 85
     - 5
     - 0.8990
     - 4.63
     - 0.044
     - no
   * - slow
     - 4000
     - 70
     - 20
     - 0.9013
     - 4.61
     - 0.035
     - no
   * - slow_cold
     - 100
     - 100
     - 0
     - 0.8272
     - 4.41
     - 0.004
     - no
   * - slow_cold
     - 250
     - 100
     - 0
     - 0.8731
     - 4.41
     - 0.016
     - no
   * - slow_cold
     - 500
     - 100
     - 0
     - 0.8885
     - 4.40
     - 0.036
     - no
   * - slow_cold
     - 1000
     - 100
     - 0
     - 0.8963
     - 4.38
     - 0.056
     - no
   * - slow_cold
     - 2000
     - 85
     - 4
     - 0.9001
     - 4.37
     - 0.049
     - no
   * - slow_cold
     - 4000
     - 70
     - 19
     - 0.9021
     - 4.35
     - 0.040
     - no
   * - fast
     - 100
     - 100
     - 0
     - 1.0155
     - 6.22
     - 0.000
     - no
   * - fast
     - 250
     - 100
     - 0
     - 1.0678
     - 6.22
     - 0.001
     - no
   * - fast
     - 500
     - 100
     - 0
     - 1.0853
     - 6.22
     - 0.001
     - no
   * - fast
     - 1000
     - 100
     - 0
     - 1.0939
     - 6.22
     - 0.037
     - no
   * - fast
     - 2000
     - 85
     - 8
     - 1.0983
     - 6.22
     - 0.036
     - no
   * - fast
     - 4000
     - 70
     - 23
     - 1.1005
     - 6.21
     - 0.034
     - no

2.2 CDS result
~~~~~~~~~~~~~~

The table lists the CDS result at each corner and period in the same way.
The pedestal and the offset are common to both samples and leave the
intercept.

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
     - 0.9900
     - -0.00
     - 0.001
     - no
   * - typical
     - 250
     - 100
     - 0
     - 0.9923
     - -0.00
     - 0.003
     - no
   * - typical
     - 500
     - 100
     - 0
     - 0.9929
     - -0.00
     - 0.007
     - no
   * - typical
     - 1000
     - 100
     - 0
     - 0.9932
     - -0.01
     - 0.008
     - no
   * - typical
     - 2000
     - 85
     - 6
     - 0.9933
     - -0.01
     - 0.009
     - no
   * - typical
     - 4000
     - 70
     - 21
     - 0.9934
     - -0.02
     - 0.009
     - no
   * - slow
     - 100
     - 100
     - 0
     - 0.8973
     - -0.00
     - 0.004
     - no
   * - slow
     - 250
     - 100
     - 0
     - 0.9014
     - -0.01
     - 0.017
     - no
   * - slow
     - 500
     - 100
     - 0
     - 0.9026
     - -0.02
     - 0.037
     - no
   * - slow
     - 1000
     - 100
     - 0
     - 0.9031
     - -0.04
     - 0.051
     - no
   * - slow
     - 2000
     - 85
     - 5
     - 0.9034
     - -0.05
     - 0.044
     - no
   * - slow
     - 4000
     - 70
     - 20
     - 0.9035
     - -0.07
     - 0.035
     - no
   * - slow_cold
     - 100
     - 100
     - 0
     - 0.9010
     - -0.00
     - 0.004
     - no
   * - slow_cold
     - 250
     - 100
     - 0
     - 0.9029
     - -0.01
     - 0.016
     - no
   * - slow_cold
     - 500
     - 100
     - 0
     - 0.9034
     - -0.02
     - 0.036
     - no
   * - slow_cold
     - 1000
     - 100
     - 0
     - 0.9038
     - -0.03
     - 0.056
     - no
   * - slow_cold
     - 2000
     - 85
     - 4
     - 0.9039
     - -0.05
     - 0.049
     - no
   * - slow_cold
     - 4000
     - 70
     - 19
     - 0.9039
     - -0.06
     - 0.040
     - no
   * - fast
     - 100
     - 100
     - 0
     - 1.1005
     - -0.00
     - 0.000
     - no
   * - fast
     - 250
     - 100
     - 0
     - 1.1020
     - -0.00
     - 0.001
     - no
   * - fast
     - 500
     - 100
     - 0
     - 1.1024
     - -0.00
     - 0.001
     - no
   * - fast
     - 1000
     - 100
     - 0
     - 1.1025
     - -0.00
     - 0.037
     - no
   * - fast
     - 2000
     - 85
     - 8
     - 1.1026
     - -0.00
     - 0.036
     - no
   * - fast
     - 4000
     - 70
     - 23
     - 1.1026
     - -0.01
     - 0.034
     - no
