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
     - extracted
     - met
   * - reset_phase_margin (deg)
     - at least 60
     - 75
     - 74.7
     - 73.6
     - 75.5
     - extracted
     - met
   * - inl (mV)
     - at most 2.5
     - 0.0387
     - 0.0417
     - 0.0389
     - 0.0857
     - extracted
     - met
   * - full_scale_step_typical (V)
     - 0.95 to 1.05
     - 0.99
     - 
     - 
     - 
     - extracted
     - met
   * - full_scale_step (V)
     - 0.85 to 1.15
     - 0.99
     - 0.899
     - 0.9
     - 1.1
     - extracted
     - met
   * - power (mW)
     - at most 1.5
     - 0.213
     - 
     - 
     - 
     - extracted
     - met
   * - startup (us)
     - at most 20
     - 10.4
     - 10.4
     - 10.4
     - 10.4
     - extracted
     - met
   * - offset_trimmed_27c (mV), worst of 30 samples
     - at most 0.3
     - 0.124
     - 
     - 
     - 
     - extracted
     - met
   * - offset_trimmed_temp (mV), worst of 30 samples
     - at most 1.2
     - 0.221
     - 
     - 
     - 
     - extracted
     - met
   * - offset_trimmed_temp_stretch (mV), worst of 30 samples
     - at most 0.6
     - 0.221
     - 
     - 
     - 
     - extracted
     - met (stretch)
   * - trim_range_margin (codes), worst of 30 samples
     - at least 4
     - 26
     - 
     - 
     - 
     - extracted
     - met
   * - leakage (pA)
     - at most 1
     - 0.0102
     - 0.0112
     - 0.0112
     - 0.00291
     - extracted
     - met
   * - leakage_stretch (pA)
     - at most 0.3
     - 0.0102
     - 0.0112
     - 0.0112
     - 0.00291
     - extracted
     - met (stretch)
   * - noise (mV)
     - at most 0.6
     - 0.412
     - 0.375
     - 0.375
     - 0.456
     - extracted
     - met
   * - model_agreement (%FS)
     - at most 1
     - 0.0056
     - 0.00475
     - 0.00415
     - 0.00664
     - model and extracted blocks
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
     - 76.8
     - 
     - 
     - 
     - routed sequencer
     - met
   * - flow_hold_slack (ns)
     - at least 0
     - 0.0953
     - 
     - 
     - 
     - routed sequencer
     - met
   * - stress_v (V)
     - at most 3.3
     - 2.88
     - 2.62
     - 2.59
     - 3.16
     - extracted
     - met
   * - full_scale_step_10p_typical (V)
     - 0.95 to 1.05
     - 0.996
     - 
     - 
     - 
     - extracted
     - met
   * - full_scale_step_10p (V)
     - 0.85 to 1.15
     - 0.996
     - 0.905
     - 0.906
     - 1.11
     - extracted
     - met
   * - inl_10p (mV)
     - at most 2.5
     - 0.0164
     - 0.0497
     - 0.0518
     - 0.0427
     - extracted
     - met
   * - reset_phase_margin_10p (deg)
     - at least 60
     - 77.7
     - 77.9
     - 77.3
     - 77.5
     - extracted
     - met
   * - integrate_phase_margin_10p (deg)
     - at least 60
     - 86.8
     - 87
     - 86.6
     - 86.6
     - extracted
     - met
   * - leakage_10p (pA)
     - at most 1
     - 0.0877
     - 0.029
     - 0.029
     - 0.0198
     - extracted
     - met
   * - noise_10p (mV)
     - at most 0.6
     - 0.131
     - 0.126
     - 0.126
     - 0.138
     - extracted
     - met
   * - cds_noise (mV)
     - at most 0.3
     - 0.225
     - 0.209
     - 0.209
     - 0.243
     - extracted
     - met
   * - cds_zero (mV)
     - at most 1
     - 0.236
     - 0.31
     - 0.155
     - 0.196
     - extracted
     - met
   * - startup_vddd_late (us)
     - at most 20
     - 10.4
     - 10.4
     - 10.4
     - 10.4
     - extracted
     - met
   * - startup_vddd_late_rest
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - extracted
     - met
   * - model_agreement_10p (%FS)
     - at most 1
     - 0.0215
     - 0.0197
     - 0.0144
     - 0.0217
     - model and extracted blocks
     - met
   * - model_agreement_cds (%FS)
     - at most 1
     - 0.0388
     - 0.0471
     - 0.032
     - 0.0361
     - model and extracted blocks
     - met
