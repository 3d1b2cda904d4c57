.. This table is written by doc/results.py from one signoff run; edit the script, not the table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow
     - slow_cold
     - fast
     - Simulated
     - Status
   * - ota_gain (dB)
     - at least 70
     - 87.3
     - 86.4
     - 87.6
     - 87.5
     - extracted core
     - met
   * - reset_phase_margin (deg)
     - at least 60
     - 75
     - 74.6
     - 73.5
     - 75.5
     - extracted core
     - met
   * - inl (mV)
     - at most 2.5
     - 0.0399
     - 0.0325
     - 0.0341
     - 0.0929
     - extracted core
     - met
   * - full_scale_step_typical (V)
     - 0.95 to 1.05
     - 0.991
     - 
     - 
     - 
     - extracted core
     - met
   * - full_scale_step (V)
     - 0.85 to 1.15
     - 0.991
     - 0.9
     - 0.902
     - 1.1
     - extracted core
     - met
   * - power (mW)
     - at most 1.5
     - 0.213
     - 
     - 
     - 
     - extracted core
     - met
   * - startup (us)
     - at most 20
     - 10.4
     - 10.4
     - 10.4
     - 10.4
     - extracted core
     - met
   * - offset_trimmed_27c (mV), worst of 30 samples
     - at most 0.3
     - 0.13
     - 
     - 
     - 
     - extracted core
     - met
   * - offset_trimmed_temp (mV), worst of 30 samples
     - at most 1.2
     - 0.205
     - 
     - 
     - 
     - extracted core
     - met
   * - offset_trimmed_temp_stretch (mV), worst of 30 samples
     - at most 0.6
     - 0.205
     - 
     - 
     - 
     - extracted core
     - met (stretch)
   * - trim_range_margin (codes), worst of 30 samples
     - at least 4
     - 27
     - 
     - 
     - 
     - extracted core
     - met
   * - leakage (pA)
     - at most 1
     - 0.00839
     - 0.0133
     - 0.0133
     - 0.00482
     - extracted core
     - met
   * - leakage_stretch (pA)
     - at most 0.3
     - 0.00839
     - 0.0133
     - 0.0133
     - 0.00482
     - extracted core
     - met (stretch)
   * - noise (mV)
     - at most 0.6
     - 0.414
     - 0.378
     - 0.378
     - 0.459
     - extracted core
     - met
   * - model_agreement (%FS)
     - at most 1
     - 0.00527
     - 0.00538
     - 0.00162
     - 0.00672
     - model and extracted core
     - met
   * - logic_bench
     - at most 0
     - 0
     - 
     - 
     - 
     - RTL and model in Icarus
     - met
   * - logic_reset
     - at most 0
     - 0
     - 
     - 
     - 
     - RTL and model in Icarus
     - met
   * - flow_violations
     - at most 0
     - 0
     - 
     - 
     - 
     - routed sequencer
     - met
   * - flow_setup_slack (ns)
     - at least 0
     - 75.5
     - 
     - 
     - 
     - routed sequencer
     - met
   * - flow_hold_slack (ns)
     - at least 0
     - 0.099
     - 
     - 
     - 
     - routed sequencer
     - met
   * - stress_v (V)
     - at most 3.3
     - 2.78
     - 2.52
     - 2.48
     - 3.07
     - extracted core
     - met
