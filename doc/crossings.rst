Crossing runs
=============

.. Written by scripts/crossings.py (make crossings); do not edit by hand.

Each block's shortest bench was run once on the schematic at the corners that the
supply and temperature ranges allow beyond the locked tt, ss and ff, with no mismatch
samples. A figure marked outside a row misses that row's limit, whether or not the
row is held at this corner, and a row named after the figures missed there.

slow and cold at 1.98 V
-----------------------

Process ss, 1.98 V, 0 C, high R and C.

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - bench
     - block
     - figures
   * - bias_op
     - bias
     - i_nbias_ua 0.4325, i_ref_ua 0.5006, vmid_v 0.99, margin_n_mv 158.5, margin_p_mv 132.9
   * - ota1_ac
     - first OTA
     - gain_db 74.05
   * - ota1_hold
     - first integrator
     - peak_mv 10.92, dac_edge_mv 3.787, offset_mv -0.003451, gm1_us 32.34
   * - int1_loop
     - first integrator
     - pm_deg 58.62
   * - cmfb1_loop
     - first OTA
     - pm_first_deg 65.15, pm_output_deg 61.26
   * - icmfb_loop
     - input common-mode loop
     - cm_error_mv 16.31, pm_deg 54.29
   * - clamp_leak
     - clamp
     - i_na 2.695 (outside clamp_leak)
   * - clamp_loop
     - clamp
     - v1n_clamped 0.5128, v1p_clamped 1.522, pm_deg 79.63
   * - knee_loop
     - clamp knee reference
     - pm_deg 78.87
   * - ota2_dc
     - second OTA
     - gm_us 1.475, gm_ratio 0.9806
   * - cmfb2_loop
     - second OTA
     - cm_error_mv 2.899, cm_swing_mv 4.067, pm_deg 85.15
   * - limiter_leak
     - second integrator's limiter
     - i_na 0.001143, v2_peak_mv 422.9
   * - comp_dc
     - comparator
     - offset_mv -0.1591, hysteresis_mv 0.02631
   * - noise
     - DAC1 and front end
     - i_dac_na 0.1165, i_floor_na 0.06987, snr_noise_db 86.85
   * - headroom
     - converting core
     - least_margin_mv 116.7
   * - density
     - whole modulator
     - error 0, idd_ua 35.78

fast and hot at 1.62 V
----------------------

Process ff, 1.62 V, 100 C, low R and C.

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - bench
     - block
     - figures
   * - bias_op
     - bias
     - i_nbias_ua 0.6495, i_ref_ua 0.5005, vmid_v 0.81, margin_n_mv 178.7, margin_p_mv 141.5
   * - ota1_ac
     - first OTA
     - gain_db 67.18
   * - ota1_hold
     - first integrator
     - peak_mv 9.654, dac_edge_mv 3.177, offset_mv -0.0083, gm1_us 37.39
   * - int1_loop
     - first integrator
     - pm_deg 57.33
   * - cmfb1_loop
     - first OTA
     - pm_first_deg 63.8, pm_output_deg -0.8423. cmfb1_pm, missed on the schematic: -0.8422846 deg (at least 45)
   * - icmfb_loop
     - input common-mode loop
     - cm_error_mv -14.4, pm_deg 51.81
   * - clamp_leak
     - clamp
     - i_na 0.5474
   * - clamp_loop
     - clamp
     - v1n_clamped 0.2001, v1p_clamped 1.498, pm_deg 85.38
   * - knee_loop
     - clamp knee reference
     - pm_deg 74.46
   * - ota2_dc
     - second OTA
     - gm_us 1.733, gm_ratio 1.024
   * - cmfb2_loop
     - second OTA
     - cm_error_mv -0.1855, cm_swing_mv 48.35, pm_deg 79.4
   * - limiter_leak
     - second integrator's limiter
     - i_na 0.8451, v2_peak_mv 913.4
   * - comp_dc
     - comparator
     - offset_mv -0.6503, hysteresis_mv -0.952
   * - noise
     - DAC1 and front end
     - i_dac_na 0.1454, i_floor_na 0.08671, snr_noise_db 84.95
   * - headroom
     - converting core
     - least_margin_mv 111.5
   * - density
     - whole modulator
     - error 0, idd_ua 54.98

slow and hot at 1.98 V
----------------------

Process ss, 1.98 V, 100 C, high R and C.

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - bench
     - block
     - figures
   * - bias_op
     - bias
     - i_nbias_ua 0.5267, i_ref_ua 0.5006, vmid_v 0.99, margin_n_mv 188.9, margin_p_mv 167
   * - ota1_ac
     - first OTA
     - gain_db 72.89
   * - ota1_hold
     - first integrator
     - peak_mv 10.63, dac_edge_mv 3.538, offset_mv -0.003972, gm1_us 31.48
   * - int1_loop
     - first integrator
     - pm_deg 60.49
   * - cmfb1_loop
     - first OTA
     - pm_first_deg 68.5, pm_output_deg 64.23
   * - icmfb_loop
     - input common-mode loop
     - cm_error_mv 2.813, pm_deg 55.63
   * - clamp_leak
     - clamp
     - i_na 0.2874
   * - clamp_loop
     - clamp
     - v1n_clamped 0.357, v1p_clamped 1.692, pm_deg 82.53
   * - knee_loop
     - clamp knee reference
     - pm_deg 76.24
   * - ota2_dc
     - second OTA
     - gm_us 1.396, gm_ratio 0.9931
   * - cmfb2_loop
     - second OTA
     - cm_error_mv 1.882, cm_swing_mv 2.297, pm_deg 84.87
   * - limiter_leak
     - second integrator's limiter
     - i_na 0.004422, v2_peak_mv 624.4
   * - comp_dc
     - comparator
     - offset_mv 0.09508, hysteresis_mv 0.5466
   * - noise
     - DAC1 and front end
     - i_dac_na 0.1247, i_floor_na 0.07329, snr_noise_db 86.36
   * - headroom
     - converting core
     - least_margin_mv 162.6
   * - density
     - whole modulator
     - error 0, idd_ua 44.14

slow transistors, low R and C
-----------------------------

Process ss, 1.62 V, 0 C, low R and C.

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - bench
     - block
     - figures
   * - bias_op
     - bias
     - i_nbias_ua 0.5863, i_ref_ua 0.5004, vmid_v 0.81, margin_n_mv 148.9, margin_p_mv 106.3
   * - ota1_ac
     - first OTA
     - gain_db 69.99
   * - ota1_hold
     - first integrator
     - peak_mv 10.84, dac_edge_mv 3.891, offset_mv -0.009077, gm1_us 41.19
   * - int1_loop
     - first integrator
     - pm_deg 50.36
   * - cmfb1_loop
     - first OTA
     - pm_first_deg 60.08, pm_output_deg 53.35
   * - icmfb_loop
     - input common-mode loop
     - cm_error_mv 6.588, pm_deg 50.79
   * - clamp_leak
     - clamp
     - i_na 3.368 (outside clamp_leak)
   * - clamp_loop
     - clamp
     - v1n_clamped 0.339, v1p_clamped 1.371, pm_deg 71.34
   * - knee_loop
     - clamp knee reference
     - pm_deg 71.72
   * - ota2_dc
     - second OTA
     - gm_us 1.956, gm_ratio 1.187
   * - cmfb2_loop
     - second OTA
     - cm_error_mv 3.301, cm_swing_mv 7.787, pm_deg 82.36
   * - limiter_leak
     - second integrator's limiter
     - i_na 5.171 (outside limiter_leak), v2_peak_mv 838.4. limiter_leak, missed on the schematic: 5.17144 nA (at most 2)
   * - comp_dc
     - comparator
     - offset_mv -0.1615, hysteresis_mv 0.03848
   * - noise
     - DAC1 and front end
     - i_dac_na 0.1442, i_floor_na 0.08496, snr_noise_db 85.09
   * - headroom
     - converting core
     - least_margin_mv 15.05 (outside headroom). headroom, missed on the schematic: 15.05251 mV (at least 50)
   * - density
     - whole modulator
     - error 0.005, idd_ua 43.56

fast transistors, high R and C
------------------------------

Process ff, 1.98 V, 100 C, high R and C.

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - bench
     - block
     - figures
   * - bias_op
     - bias
     - i_nbias_ua 0.4803, i_ref_ua 0.5006, vmid_v 0.99, margin_n_mv 190.2, margin_p_mv 170.3
   * - ota1_ac
     - first OTA
     - gain_db 69.87
   * - ota1_hold
     - first integrator
     - peak_mv 9.866, dac_edge_mv 3.062, offset_mv -0.003939, gm1_us 29.3
   * - int1_loop
     - first integrator
     - pm_deg 64.92
   * - cmfb1_loop
     - first OTA
     - pm_first_deg 82.11, pm_output_deg 68.85
   * - icmfb_loop
     - input common-mode loop
     - cm_error_mv -2.19, pm_deg 60.63
   * - clamp_leak
     - clamp
     - i_na 0.3956
   * - clamp_loop
     - clamp
     - v1n_clamped 0.3684, v1p_clamped 1.728, pm_deg 89.21
   * - knee_loop
     - clamp knee reference
     - pm_deg 80.72
   * - ota2_dc
     - second OTA
     - gm_us 1.306, gm_ratio 0.9889
   * - cmfb2_loop
     - second OTA
     - cm_error_mv -1.678, cm_swing_mv 11.05, pm_deg 84.64
   * - limiter_leak
     - second integrator's limiter
     - i_na 0.003592, v2_peak_mv 572.2
   * - comp_dc
     - comparator
     - offset_mv 0.09424, hysteresis_mv 0.5499
   * - noise
     - DAC1 and front end
     - i_dac_na 0.1187, i_floor_na 0.07212, snr_noise_db 86.62
   * - headroom
     - converting core
     - least_margin_mv 113.3
   * - density
     - whole modulator
     - error 0, idd_ua 46.19

Summary
-------

80 runs: 0 failed to give figures, 5 fell outside a row's limit.
