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
     - 74.9
     - 74.5
     - 73.4
     - 75.4
     - extracted
     - met
   * - inl (mV)
     - at most 2.5
     - 0.0388
     - 0.0412
     - 0.0387
     - 0.0865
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
     - 0.00676
     - 0.0119
     - 0.0119
     - 0.000908
     - extracted
     - met
   * - leakage_stretch (pA)
     - at most 0.3
     - 0.00676
     - 0.0119
     - 0.0119
     - 0.000908
     - extracted
     - met (stretch)
   * - noise (mV)
     - at most 0.6
     - 0.413
     - 0.377
     - 0.377
     - 0.458
     - extracted
     - met
   * - model_agreement (%FS)
     - at most 1
     - 0.00483
     - 0.00446
     - 0.00433
     - 0.00703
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
     - 0.0154
     - 0.0503
     - 0.0526
     - 0.0457
     - extracted
     - met
   * - reset_phase_margin_10p (deg)
     - at least 60
     - 77.6
     - 77.8
     - 77.2
     - 77.5
     - extracted
     - met
   * - integrate_phase_margin_10p (deg)
     - at least 60
     - 86.8
     - 86.9
     - 86.6
     - 86.6
     - extracted
     - met
   * - leakage_10p (pA)
     - at most 1
     - 0.0849
     - 0.0314
     - 0.0314
     - 0.0184
     - extracted
     - met
   * - noise_10p (mV)
     - at most 0.6
     - 0.133
     - 0.128
     - 0.128
     - 0.14
     - extracted
     - met
   * - cds_noise (mV)
     - at most 0.3
     - 0.227
     - 0.211
     - 0.211
     - 0.245
     - extracted
     - met
   * - cds_zero (mV)
     - at most 1
     - 0.224
     - 0.297
     - 0.147
     - 0.186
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
     - 0.0208
     - 0.0201
     - 0.0146
     - 0.0219
     - model and extracted blocks
     - met
   * - model_agreement_cds (%FS)
     - at most 1
     - 0.0378
     - 0.0456
     - 0.0312
     - 0.0354
     - model and extracted blocks
     - met
