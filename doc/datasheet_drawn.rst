.. This table is written by doc/results.py from the drawn cells' signoff runs; edit the script, not the table.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - wiring (fF)
     - LVS devices
     - DRC
     - row
     - limit
     - typical
     - slow
     - slow_cold
     - fast
     - simulated
     - verdict
   * - kerint_core
     - 22859
     - 459
     - 34
     - pass
     - ota_gain (dB)
     - at least 70
     - 87.3
     - 86.4
     - 87.6
     - 87.5
     - extracted
     - PASS
   * - kerint_bias
     - 3431
     - 187
     - 16
     - pass
     - bias_copy_error_pct (%)
     - at most 10
     - 1.79
     - 1.68
     - 1.4
     - 1.86
     - extracted
     - PASS
   * - kerint_trimdac
     - 12567
     - 1624
     - 30
     - pass
     - dac_dnl_lsb (LSB), worst of 30 samples
     - at most 0.5
     - 0.35
     -
     -
     -
     - extracted
     - PASS
   * - kerint_follower
     - 408
     - 17
     - 2
     - pass
     - follower_gain
     - at least 0.97
     - 0.995
     - 0.994
     - 0.995
     - 0.995
     - extracted
     - PASS
   * - kerint_lvlshift_rest_high
     - 1327
     - 46
     - 19
     - pass
     - shifter_delay_ns (ns)
     - at most 50
     - 13.1
     - 28.8
     - 28.9
     - 7.4
     - extracted
     - PASS
   * - kerint_lvlshift_rest_low
     - 1327
     - 46
     - 19
     - pass
     - shifter_delay_ns (ns)
     - at most 50
     - 13.9
     - 30.9
     - 30.4
     - 7.87
     - extracted
     - PASS
   * - all drawn cells
     - 41920
     - 2378
     - 120
     -
     -
     -
     -
     -
     -
     -
     -
     -
