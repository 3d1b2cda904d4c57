Hold noise through the channel model
====================================

This page is written by model/records.py, run as ``model/records.py noise build/records --plot doc/records_noise.png``.
Every figure comes from the model, with the parameters that the model bench
derived at each corner.

1 Method
--------

The model runs 10000 cycles of 5 nA for 100 us at each corner with its noise
on and seed 1. It draws the two terms of the noise bench, the q0/Cf
term frozen as S1 opens and the integrate-state term at the rise of hold,
from a seeded normal generator. ngspice has no periodic noise analysis, so
both terms are estimates from .noise, and this record shows only that the
model draws them as intended. The expected rms is the two terms added in
power, times the follower's slope.

2 Results
---------

The table gives the spread of aout at hold against the expected rms and the 0.6 mV
limit of the noise row, with the shape of the distribution.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cycles
     - rms (mV)
     - Expected (mV)
     - Skew
     - Excess kurtosis
     - Largest (sigma)
     - Within limit
   * - typical
     - 10000
     - 0.385
     - 0.382
     - -0.018
     - +0.044
     - 3.95
     - yes
   * - slow
     - 10000
     - 0.379
     - 0.376
     - -0.017
     - +0.044
     - 3.96
     - yes
   * - slow_cold
     - 10000
     - 0.332
     - 0.330
     - -0.017
     - +0.044
     - 3.96
     - yes
   * - fast
     - 10000
     - 0.404
     - 0.401
     - -0.019
     - +0.043
     - 3.94
     - yes
