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
     - 0.0382
     - 0.0375
     - 0.0363
     - 0.0918
     - extracted core
     - met
   * - full_scale_step_typical (V)
     - 0.95 to 1.05
     - 0.99
     - 
     - 
     - 
     - extracted core
     - met
   * - full_scale_step (V)
     - 0.85 to 1.15
     - 0.99
     - 0.899
     - 0.9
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
     - 0.135
     - 
     - 
     - 
     - extracted core
     - met
   * - offset_trimmed_temp (mV), worst of 30 samples
     - at most 1.2
     - 0.206
     - 
     - 
     - 
     - extracted core
     - met
   * - offset_trimmed_temp_stretch (mV), worst of 30 samples
     - at most 0.6
     - 0.206
     - 
     - 
     - 
     - extracted core
     - met (stretch)
   * - trim_range_margin (codes), worst of 30 samples
     - at least 4
     - 24
     - 
     - 
     - 
     - extracted core
     - met
   * - leakage (pA)
     - at most 1
     - 0.00677
     - 0.012
     - 0.012
     - 0.000622
     - extracted core
     - met
   * - leakage_stretch (pA)
     - at most 0.3
     - 0.00677
     - 0.012
     - 0.012
     - 0.000622
     - extracted core
     - met (stretch)
   * - noise (mV)
     - at most 0.6
     - 0.413
     - 0.377
     - 0.377
     - 0.458
     - extracted core
     - met
   * - model_agreement (%FS)
     - at most 1
     - 0.00487
     - 0.00607
     - 0.00175
     - 0.00735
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
     - 2.78
     - 2.52
     - 2.48
     - 3.07
     - extracted core
     - met
   * - full_scale_step_10p_typical (V)
     - 0.95 to 1.05
     - 0.996
     - 
     - 
     - 
     - extracted core
     - met
   * - full_scale_step_10p (V)
     - 0.85 to 1.15
     - 0.996
     - 0.905
     - 0.906
     - 1.11
     - extracted core
     - met
   * - inl_10p (mV)
     - at most 2.5
     - 0.0158
     - 0.0496
     - 0.0521
     - 0.0424
     - extracted core
     - met
   * - reset_phase_margin_10p (deg)
     - at least 60
     - 77.6
     - 77.9
     - 77.3
     - 77.6
     - extracted core
     - met
   * - integrate_phase_margin_10p (deg)
     - at least 60
     - 86.8
     - 87
     - 86.6
     - 86.7
     - extracted core
     - met
   * - leakage_10p (pA)
     - at most 1
     - 0.0822
     - 0.0292
     - 0.0292
     - 0.0169
     - extracted core
     - met
   * - noise_10p (mV)
     - at most 0.6
     - 0.135
     - 0.129
     - 0.129
     - 0.141
     - extracted core
     - met
   * - cds_noise (mV)
     - at most 0.3
     - 0.227
     - 0.212
     - 0.212
     - 0.246
     - extracted core
     - met
   * - cds_zero (mV)
     - at most 1
     - 0.224
     - 0.294
     - 0.146
     - 0.186
     - extracted core
     - met
   * - startup_vddd_late (us)
     - at most 20
     - 10.4
     - 10.4
     - 10.4
     - 10.4
     - extracted core
     - met
   * - startup_vddd_late_rest
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - extracted core
     - met
   * - model_agreement_10p (%FS)
     - at most 1
     - 0.0215
     - 0.0203
     - 0.0149
     - 0.0225
     - model and extracted core
     - met
   * - model_agreement_cds (%FS)
     - at most 1
     - 0.0379
     - 0.0457
     - 0.0313
     - 0.0354
     - model and extracted core
     - met
