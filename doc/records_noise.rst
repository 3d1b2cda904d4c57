Hold noise through the channel model
====================================

This page is written by model/records.py, run as ``model/records.py noise build/records --plot doc/records_noise.png``.
Every figure comes from the model, with the parameters that the model bench
derived at each corner.

1 Method
--------

The model runs 10000 cycles of 5 nA for 100 us at each corner in the 1 pF range
with its noise on and seed 1. It draws the q0/Cf term frozen as S1 opens, once
a cycle, and the integrate-state noise as a sum of first-order processes whose
variance between two reads matches the noise bench's spectrum weighted for
their interval. ngspice has no periodic noise analysis, so both terms are
estimates from .noise, and this record shows only that the model draws them
as intended. The expected rms of the single sample is the frozen term and the
integrate-state variance over 100 us added in power, that of the CDS result
the integrate-state variance over 96.8 us alone, each times the
follower's slope.

2 Results
---------

The table gives the spread of aout at hold and of the CDS result against the
expected rms, with the shape of the distribution. The single sample is held to the 0.6 mV
limit of the noise row, the CDS result to 0.3 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reading
     - Cycles
     - rms (mV)
     - Expected (mV)
     - Skew
     - Excess kurtosis
     - Largest (sigma)
     - Within limit
   * - typical
     - single sample
     - 10000
     - 0.380
     - 0.381
     - +0.029
     - -0.032
     - 4.17
     - yes
   * - typical
     - CDS
     - 10000
     - 0.209
     - 0.209
     - +0.022
     - -0.058
     - 3.81
     - yes
   * - slow
     - single sample
     - 10000
     - 0.373
     - 0.375
     - +0.006
     - +0.055
     - 3.97
     - yes
   * - slow
     - CDS
     - 10000
     - 0.213
     - 0.211
     - -0.004
     - +0.003
     - 4.35
     - yes
   * - slow_cold
     - single sample
     - 10000
     - 0.330
     - 0.329
     - -0.002
     - -0.035
     - 4.16
     - yes
   * - slow_cold
     - CDS
     - 10000
     - 0.188
     - 0.184
     - +0.005
     - -0.052
     - 3.42
     - yes
   * - fast
     - single sample
     - 10000
     - 0.402
     - 0.400
     - -0.006
     - -0.034
     - 4.16
     - yes
   * - fast
     - CDS
     - 10000
     - 0.219
     - 0.214
     - +0.009
     - -0.040
     - 3.71
     - yes
