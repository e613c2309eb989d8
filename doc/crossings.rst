Crossing runs
=============

.. Written by scripts/crossings.py (make crossings); do not edit by hand.

Each block's shortest bench was run once at the corners that the supply and
temperature ranges allow beyond the locked tt, ss and ff, with no mismatch samples,
on the extracted first-integrator core and the other blocks' schematics. A figure
marked outside a row misses that row's limit, whether or not the row is held at this
corner, and a row named after the figures missed there. signoff words every verdict
of this configuration as on the schematic.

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
     - gain_db 74.03
   * - ota1_hold
     - first integrator
     - peak_mv 14, dac_edge_mv 4.532, offset_mv -0.001689, gm1_us 32.34
   * - int1_loop
     - first integrator
     - pm_deg 63.19
   * - cmfb1_loop
     - first OTA
     - pm_first_deg 49.41, pm_output_deg 50.93
   * - icmfb_loop
     - input common-mode loop
     - cm_error_mv 16.15, pm_deg 56.36
   * - clamp_leak
     - clamp
     - i_na 2.695 (outside clamp_leak)
   * - clamp_loop
     - clamp
     - v1n_clamped 0.512, v1p_clamped 1.522, pm_deg 76.91
   * - knee_loop
     - clamp knee reference
     - pm_deg 72
   * - ota2_dc
     - second OTA
     - gm_us 1.475, gm_ratio 0.9806
   * - cmfb2_loop
     - second OTA
     - cm_error_mv 2.899, cm_swing_mv 4.067, pm_deg 85.15
   * - limiter_leak
     - second integrator's limiter
     - i_na 0.0009484, v2_peak_mv 413.3
   * - comp_dc
     - comparator
     - offset_mv -0.1591, hysteresis_mv 0.02631
   * - noise
     - DAC1 and front end
     - i_dac_na 0.1165, i_floor_na 0.06965, snr_noise_db 86.87
   * - headroom
     - converting core
     - least_margin_mv 116.7
   * - density
     - whole modulator
     - error 0, idd_ua 35.79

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
     - gain_db 67.17
   * - ota1_hold
     - first integrator
     - peak_mv 12.78, dac_edge_mv 3.919, offset_mv -0.007327, gm1_us 37.39
   * - int1_loop
     - first integrator
     - pm_deg 61.17
   * - cmfb1_loop
     - first OTA
     - pm_first_deg 71.43, pm_output_deg 59.81
   * - icmfb_loop
     - input common-mode loop
     - cm_error_mv -14.59, pm_deg 53.49
   * - clamp_leak
     - clamp
     - i_na 0.5474
   * - clamp_loop
     - clamp
     - v1n_clamped 0.1991, v1p_clamped 1.498, pm_deg 82.66
   * - knee_loop
     - clamp knee reference
     - pm_deg 68.28
   * - ota2_dc
     - second OTA
     - gm_us 1.733, gm_ratio 1.024
   * - cmfb2_loop
     - second OTA
     - cm_error_mv -0.1855, cm_swing_mv 48.35, pm_deg 79.4
   * - limiter_leak
     - second integrator's limiter
     - i_na 0.5438, v2_peak_mv 884
   * - comp_dc
     - comparator
     - offset_mv -0.6503, hysteresis_mv -0.952
   * - noise
     - DAC1 and front end
     - i_dac_na 0.1454, i_floor_na 0.08641, snr_noise_db 84.97
   * - headroom
     - converting core
     - least_margin_mv 111.5
   * - density
     - whole modulator
     - error 0, idd_ua 54.99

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
     - gain_db 72.88
   * - ota1_hold
     - first integrator
     - peak_mv 13.56, dac_edge_mv 4.163, offset_mv -0.003025, gm1_us 31.48
   * - int1_loop
     - first integrator
     - pm_deg 64.08
   * - cmfb1_loop
     - first OTA
     - pm_first_deg 52.9, pm_output_deg 56.18
   * - icmfb_loop
     - input common-mode loop
     - cm_error_mv 2.631, pm_deg 56.96
   * - clamp_leak
     - clamp
     - i_na 0.2874
   * - clamp_loop
     - clamp
     - v1n_clamped 0.356, v1p_clamped 1.693, pm_deg 79.43
   * - knee_loop
     - clamp knee reference
     - pm_deg 70.73
   * - ota2_dc
     - second OTA
     - gm_us 1.396, gm_ratio 0.9931
   * - cmfb2_loop
     - second OTA
     - cm_error_mv 1.882, cm_swing_mv 2.297, pm_deg 84.87
   * - limiter_leak
     - second integrator's limiter
     - i_na 0.003511, v2_peak_mv 608.6
   * - comp_dc
     - comparator
     - offset_mv 0.09508, hysteresis_mv 0.5466
   * - noise
     - DAC1 and front end
     - i_dac_na 0.1247, i_floor_na 0.07308, snr_noise_db 86.38
   * - headroom
     - converting core
     - least_margin_mv 162.6
   * - density
     - whole modulator
     - error 0, idd_ua 44.16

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
     - gain_db 69.98
   * - ota1_hold
     - first integrator
     - peak_mv 14.57, dac_edge_mv 5.005, offset_mv -0.007363, gm1_us 41.19
   * - int1_loop
     - first integrator
     - pm_deg 54.81
   * - cmfb1_loop
     - first OTA
     - pm_first_deg 63.19, pm_output_deg 52.38
   * - icmfb_loop
     - input common-mode loop
     - cm_error_mv 6.429, pm_deg 55.03
   * - clamp_leak
     - clamp
     - i_na 3.368 (outside clamp_leak)
   * - clamp_loop
     - clamp
     - v1n_clamped 0.3381, v1p_clamped 1.372, pm_deg 71.99
   * - knee_loop
     - clamp knee reference
     - pm_deg 65.71
   * - ota2_dc
     - second OTA
     - gm_us 1.956, gm_ratio 1.187
   * - cmfb2_loop
     - second OTA
     - cm_error_mv 3.301, cm_swing_mv 7.787, pm_deg 82.36
   * - limiter_leak
     - second integrator's limiter
     - i_na 1.735, v2_peak_mv 780.8
   * - comp_dc
     - comparator
     - offset_mv -0.1615, hysteresis_mv 0.03848
   * - noise
     - DAC1 and front end
     - i_dac_na 0.1442, i_floor_na 0.08463, snr_noise_db 85.11
   * - headroom
     - converting core
     - least_margin_mv 15.06 (outside headroom). headroom, missed on the schematic: 15.05694 mV (at least 50)
   * - density
     - whole modulator
     - error 0.005, idd_ua 43.61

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
     - gain_db 69.86
   * - ota1_hold
     - first integrator
     - peak_mv 12.43, dac_edge_mv 3.461, offset_mv -0.002893, gm1_us 29.3
   * - int1_loop
     - first integrator
     - pm_deg 66.86
   * - cmfb1_loop
     - first OTA
     - pm_first_deg 91.55, pm_output_deg 72.49
   * - icmfb_loop
     - input common-mode loop
     - cm_error_mv -2.378, pm_deg 61.37
   * - clamp_leak
     - clamp
     - i_na 0.3956
   * - clamp_loop
     - clamp
     - v1n_clamped 0.3675, v1p_clamped 1.729, pm_deg 86.68
   * - knee_loop
     - clamp knee reference
     - pm_deg 74.44
   * - ota2_dc
     - second OTA
     - gm_us 1.306, gm_ratio 0.9889
   * - cmfb2_loop
     - second OTA
     - cm_error_mv -1.678, cm_swing_mv 11.05, pm_deg 84.64
   * - limiter_leak
     - second integrator's limiter
     - i_na 0.002871, v2_peak_mv 556.8
   * - comp_dc
     - comparator
     - offset_mv 0.09424, hysteresis_mv 0.5499
   * - noise
     - DAC1 and front end
     - i_dac_na 0.1187, i_floor_na 0.07191, snr_noise_db 86.64
   * - headroom
     - converting core
     - least_margin_mv 113.3
   * - density
     - whole modulator
     - error 0, idd_ua 46.2

Summary
-------

80 runs: 0 failed to give figures, 3 fell outside a row's limit.
