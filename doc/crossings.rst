.. ---------------------------------------------------------------------------
.. crossings.rst : block testbenches at the crossed corners, generated
.. ---------------------------------------------------------------------------

=========================
Block testbench crossings
=========================

Written by scripts/crossings.py, run as ``make crossings``; do not edit by hand.
Each block's shortest testbench ran once at each crossing below. A block
works when its deck ends without an ngspice error line and every figure
listed lies within its bound (a dash is no bound, and a figure with no
bound must still be printed).

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS, rppd, cap_cmim
     - Temperature, supply
   * - ss_cold_low
     - ss, wcs, wcs
     - -40 C, 1.08 V
   * - ff_hot_low
     - ff, bcs, bcs
     - 125 C, 1.08 V
   * - ff_passives_high
     - ff, wcs, wcs
     - 27 C, 1.2 V
   * - ss_passives_low
     - ss, bcs, bcs
     - 27 C, 1.2 V

The bounds of each testbench's figures are these.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Bounds
   * - bias_dc
     - vcm_v 0.53 to 0.67, ib_err_pct - to 10, idd_pd_ua - to 4
   * - capbank_ac
     - c_code16_pf - to -, tau_max_ns - to -
   * - tapsel_dc
     - r_path_kohm - to -
   * - opamp_ol
     - a0_db 60 to -, pm_deg 45 to -, outcm_mv 550 to 650, idd_pd_ua - to 1
   * - sequencer_pd
     - idd_pd_ua - to 4, en_v - to 0.1 of supply, wide_v 0.9 of supply to -, gclk_v - to 0.1 of supply

The results follow, one row a testbench and crossing.

.. list-table::
   :header-rows: 1

   * - Block
     - Testbench
     - Crossing
     - Result
     - Figures
   * - bias
     - bias_dc
     - ss_cold_low
     - works
     - ib_err_pct 0.6867, vcm_v 0.6, idd_pd_ua 2.412e-05
   * - bias
     - bias_dc
     - ff_hot_low
     - works
     - ib_err_pct 0.8728, vcm_v 0.6, idd_pd_ua 0.09977
   * - bias
     - bias_dc
     - ff_passives_high
     - works
     - ib_err_pct 1.498, vcm_v 0.6, idd_pd_ua 0.003592
   * - bias
     - bias_dc
     - ss_passives_low
     - works
     - ib_err_pct 0.6636, vcm_v 0.6, idd_pd_ua 8.529e-05
   * - capbank
     - capbank_ac
     - ss_cold_low
     - works
     - c_code16_pf 5.548, tau_max_ns 3.877
   * - capbank
     - capbank_ac
     - ff_hot_low
     - works
     - c_code16_pf 4.548, tau_max_ns 0.2605
   * - capbank
     - capbank_ac
     - ff_passives_high
     - works
     - c_code16_pf 5.551, tau_max_ns 0.3125
   * - capbank
     - capbank_ac
     - ss_passives_low
     - works
     - c_code16_pf 4.546, tau_max_ns 1.085
   * - tapsel
     - tapsel_dc
     - ss_cold_low
     - works
     - r_path_kohm 5.488
   * - tapsel
     - tapsel_dc
     - ff_hot_low
     - works
     - r_path_kohm 0.6003
   * - tapsel
     - tapsel_dc
     - ff_passives_high
     - works
     - r_path_kohm 0.8319
   * - tapsel
     - tapsel_dc
     - ss_passives_low
     - works
     - r_path_kohm 3.517
   * - opamp
     - opamp_ol
     - ss_cold_low
     - works
     - outcm_mv 590.1, idd_pd_ua 7.287e-05, a0_db 74.79, pm_deg 67.08
   * - opamp
     - opamp_ol
     - ff_hot_low
     - works
     - outcm_mv 610.7, idd_pd_ua 0.833, a0_db 60.32, pm_deg 62.07
   * - opamp
     - opamp_ol
     - ff_passives_high
     - works
     - outcm_mv 582.9, idd_pd_ua 0.02158, a0_db 71.03, pm_deg 67.81
   * - opamp
     - opamp_ol
     - ss_passives_low
     - works
     - outcm_mv 581.4, idd_pd_ua 0.0008005, a0_db 72.73, pm_deg 67.86
   * - sequencer
     - sequencer_pd
     - ss_cold_low
     - works
     - idd_pd_ua 0.1628, en_v 1.659e-06, wide_v 1.08, gclk_v 0.0002319
   * - sequencer
     - sequencer_pd
     - ff_hot_low
     - works
     - idd_pd_ua 1.217, en_v 2.06e-05, wide_v 1.08, gclk_v 0.0001886
   * - sequencer
     - sequencer_pd
     - ff_passives_high
     - works
     - idd_pd_ua 0.2349, en_v 3.277e-06, wide_v 1.2, gclk_v 0.000137
   * - sequencer
     - sequencer_pd
     - ss_passives_low
     - works
     - idd_pd_ua 0.1796, en_v 2.164e-06, wide_v 1.2, gclk_v 0.0002017
