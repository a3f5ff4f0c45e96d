Crossings
=========

This file is written by ``make crossings`` (scripts/crossings_report.py) from the runs
it makes. Each block's shortest bench is run once, without mismatch, at the corners
below, which cross the specification's supply, temperature and process ranges and set
the resistor and capacitor corners against the MOS corners. Where a bench holds a data
row (ml_row), that row is the extracted drawn row; every other block is schematic, and
each run's last line names the blocks that it simulated from the schematic. The configuration is crossings/wicketmatch_crossings.toml,
which adds these corners to the sign-off configuration. The runs are outside CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_1p08V_m40C_typ_rc
     - ss
     - 1.08
     - -40
     - typical
   * - ss_1p08V_125C
     - ss
     - 1.08
     - 125
     - wcs
   * - ff_1p08V_125C
     - ff
     - 1.08
     - 125
     - bcs
   * - ff_1p32V_m40C
     - ff
     - 1.32
     - -40
     - bcs
   * - ff_1p32V_125C_wcs
     - ff
     - 1.32
     - 125
     - wcs
   * - ss_1p08V_m40C_bcs
     - ss
     - 1.08
     - -40
     - bcs

Each corner was run as ``signoff sim crossings/wicketmatch_crossings.toml sa_loop detect control watchdog write sl_path --corner CORNER --samples 0``.

ss_1p08V_m40C_typ_rc (signoff sim exit status 1)
------------------------------------------------

::

   sa_loop ss_1p08V_m40C_typ_rc: vm_i1=0.41631, vm_i2=0.58551, vm_ref_i2=0.59195, headroom_mv=225.51, vm_i1_v=0.41631, vm_i2_v=0.58551, vm_ref_i2_v=0.59195, i2_above_i1_mv=169.2, ref_i2_above_i1_mv=175.64, vt_n1_v=0.43818, n1_current_ratio=2.4334, n1_current_ua=69.178, miss_current_ua=28.429, settled_ml_v=0.39367, settled_cs_v=0.97045, settled_sn_v=1.0195, ml_above_vm_i1_mv=-22.638, sn_above_vm_i2_mv=427.56, settled_rmlout_v=1.185e-09, ml0_ml_v=1.08, ml0_cs_v=1.8133e-08, ml0_mlout_v=1.2189e-09, two_miss_ml_v=0.37521, two_miss_sn_v=0.9491, two_miss_mlout_v=1.8596e-08, keeper_ua=4.252, leakage_na=-0.0027328, keeper_leak_ratio=1.5559e+06, keeper_miss_ratio=6.6859, dc_gain_db=13.139 and 2 more
   watchdog ss_1p08V_m40C_typ_rc: ready_first=1.08, ready_next=1.08, expired_next=0.030423..0.030592, go_seed=0.04667..0.91476, w_rdy=0..8.0266e-09, m_rdy=0..5.2359e-17, w_exp=0..2.2425e-09, m_exp=0..2.1484e-17, w_clk=1.22e-10, w_mlrst=4.095e-09, m_mlrst=8.2592e-17..8.2592e-17, w_pren=1.8e-09..1.815e-09, m_pren=3.4239e-17..3.4538e-17, w_rml=1.6575e-09..1.68e-09, m_rml=3.2268e-17..3.2725e-17, w_lat=4.8e-10..4.95e-10, m_lat=1.0434e-17..1.0756e-17, w_rdyb=4.7795e-09..4.8065e-09, m_rdyb=9.7557e-17..9.8117e-17, latches_never_precharges=1, latch_excursions_never_precharges=2, recovery_errors_never_precharges=0, next_search_errors_never_precharges=0, go_at_1ns_never_precharges=0, watchdog_ns_never_precharges=5.949, code3_launch_ps_never_precharges=599.47, code3_precharge_end_ps_never_precharges=1297.5, code3_latch_ps_never_precharges=1657.5, code3_latch_to_mlrst_ps_never_precharges=240.03, code3_mlrst_to_ready_ps_never_precharges=585 and 111 more
   write ss_1p08V_m40C_typ_rc: write_row1_ns=0.26, write_row3_ns=0.32, write_row4_ns=0.32, write_row6_ns=0.32, write_errors=0, write_ns=0.32
   control ss_1p08V_m40C_typ_rc: w_clk=1.22e-10, w_dslb=2.4199e-09..7.5949e-09, m_dslb=4.1456e-17..1.4976e-16, w_mlrst=1.86e-09..6.9975e-09, m_mlrst=3.1716e-17..1.3729e-16, w_pren=6.825e-10..1.7775e-09, m_pren=1.1246e-17..3.0236e-17, w_rml=5.175e-10..6.8025e-09, m_rml=8.7562e-18..1.3658e-16, w_lat=3.6e-10..4.8e-10, m_lat=6.3275e-18..1.0867e-17, w_ml=1.9425e-09..7.1625e-09, m_ml=3.3509e-17..1.4225e-16, w_sn=1.92e-09..7.08e-09, m_sn=3.3056e-17..1.4016e-16, w_rdy=2.549e-09..7.7315e-09, m_rdy=4.4058e-17..1.5367e-16, ready_at_early=-0.00011117..-9.6192e-05, ready_at_held=0.0050087..0.0055278, ready_at_start=1.08, ready_at_split=1.08..1.08, match_a1=1.08, match_b1=1.1076e-07..1.276e-07, match_a2=4.2983e-09..2.6784e-08, match_b2=1.08, w_lat_first=3.6e-10..4.95e-10, m_lat_first=3.0894e-18..6.737e-18, expired_first=0.0055293..1.0861, expired_max=0.016267..1.1484, latch_count_c00=1 and 68 more
   detect ss_1p08V_m40C_typ_rc: detect_ns=0.40033, ref_detect_ns=0.60617, precharge_ns=0.78316, two_miss_detect_ns=0.1751, latch_slack_ns=0.33383, reset_ns=0.22128, match_mlout_peak_v=0.003407, latch_strays=0, detect_errors=0
   sl_path ss_1p08V_m40C_typ_rc: w_key_r=6.8e-11, w_sl_r=2.3375e-10, w_slb_f=3.02e-10, w_key_f=6.8e-11, w_sl_f=2.64e-10, w_slb_r=3.2025e-10, h1_sl_min=1.0735, h1_slb_max=0.00071985, h2_sl_max=0.0042384, h2_slb_min=1.0796, o1_sl=1.4397e-05, o2_sl=1.08, sl_delay_ps=196, slb_delay_ps=252.25, sl_rise_ps=165.75, sl_fall_ps=196, slb_rise_ps=252.25, slb_fall_ps=234, sl_skew_ps=68.25, hold_errors=0
   row sa_loop_stability, met on the schematic: 64.2259 deg (at least 45) at ss_1p08V_m40C_typ_rc
   row watchdog_recovery, missed on the schematic: 1 (at most 0) at ss_1p08V_m40C_typ_rc
   row write_path, met on the schematic: 0 (at most 0) at ss_1p08V_m40C_typ_rc
   row control_sequence, met on the schematic: 0 (at most 0) at ss_1p08V_m40C_typ_rc
   row sa_headroom, met on the schematic: 225.513 mV (at least 150) at ss_1p08V_m40C_typ_rc
   row n1_current_ratio, met on the schematic: 2.43339 (at least 2) at ss_1p08V_m40C_typ_rc
   row sn_above_vm_i2, met on the schematic: 427.56 mV (at least 0) at ss_1p08V_m40C_typ_rc
   row i2_above_i1, met on the schematic: 169.204 mV (at least 0) at ss_1p08V_m40C_typ_rc
   row keeper_leak_ratio, met on the schematic: 1555930 (at least 3) at ss_1p08V_m40C_typ_rc
   row keeper_miss_ratio, met on the schematic: 6.68592 (at least 3) at ss_1p08V_m40C_typ_rc
   Not a sign-off. Schematic of srss_sa, srss_ref, tcam_cell, sl_driver, match_latch and 18 more; runs in build/crossings/ss_1p08V_m40C_typ_rc/spec

ss_1p08V_125C (signoff sim exit status 1)
-----------------------------------------

::

   sa_loop ss_1p08V_125C: vm_i1=0.35152, vm_i2=0.62409, vm_ref_i2=0.64143, headroom_mv=420.37, vm_i1_v=0.35152, vm_i2_v=0.62409, vm_ref_i2_v=0.64143, i2_above_i1_mv=272.57, ref_i2_above_i1_mv=289.91, vt_n1_v=0.30811, n1_current_ratio=4.6943, n1_current_ua=120.52, miss_current_ua=25.674, settled_ml_v=0.32875, settled_cs_v=0.81794, settled_sn_v=1.018, ml_above_vm_i1_mv=-22.771, sn_above_vm_i2_mv=376.61, settled_rmlout_v=8.831e-07, ml0_ml_v=1.0798, ml0_cs_v=2.5982e-07, ml0_mlout_v=3.6011e-06, two_miss_ml_v=0.31501, two_miss_sn_v=0.94883, two_miss_mlout_v=5.5759e-05, keeper_ua=2.6975, leakage_na=0.37667, keeper_leak_ratio=7161.5, keeper_miss_ratio=9.5176, dc_gain_db=17.311 and 2 more
   watchdog ss_1p08V_125C: ready_first=1.08..1.08, ready_next=1.08, expired_next=0.028696..0.029022, go_seed=0.019108..0.99809, w_rdy=0..9.2871e-09, m_rdy=0..6.6435e-17, w_exp=0..2.265e-09, m_exp=0..2.4529e-17, w_clk=1.22e-10, w_mlrst=4.035e-09, m_mlrst=8.1263e-17..8.1263e-17, w_pren=1.7775e-09, m_pren=3.3791e-17..3.3792e-17, w_rml=1.665e-09, m_rml=3.2383e-17..3.2383e-17, w_lat=4.8e-10, m_lat=1.0405e-17..1.0405e-17, w_rdyb=4.732e-09..4.747e-09, m_rdyb=9.6418e-17..9.676e-17, latches_never_precharges=1, latch_excursions_never_precharges=2, recovery_errors_never_precharges=0, next_search_errors_never_precharges=0, go_at_1ns_never_precharges=0, watchdog_ns_never_precharges=7.1871, code3_launch_ps_never_precharges=599.97, code3_precharge_end_ps_never_precharges=1282.5, code3_latch_ps_never_precharges=1635, code3_latch_to_mlrst_ps_never_precharges=240.05, code3_mlrst_to_ready_ps_never_precharges=585 and 111 more
   write ss_1p08V_125C: write_row1_ns=0.25, write_row3_ns=0.3, write_row4_ns=0.3, write_row6_ns=0.3, write_errors=0, write_ns=0.3
   control ss_1p08V_125C: w_clk=1.22e-10, w_dslb=2.4045e-09..8.1185e-09, m_dslb=4.1212e-17..1.6234e-16, w_mlrst=1.8375e-09..7.545e-09, m_mlrst=3.1312e-17..1.5021e-16, w_pren=6.6e-10..1.755e-09, m_pren=1.0868e-17..2.9834e-17, w_rml=5.175e-10..7.365e-09, m_rml=8.7565e-18..1.4994e-16, w_lat=3.45e-10..4.8e-10, m_lat=6.0615e-18..1.1136e-17, w_ml=1.9425e-09..7.68e-09, m_ml=3.3509e-17..1.5468e-16, w_sn=1.92e-09..7.68e-09, m_sn=3.3057e-17..1.5405e-16, w_rdy=2.5495e-09..8.18e-09, m_rdy=4.4067e-17..1.6514e-16, ready_at_early=-6.4874e-05..-6.2603e-05, ready_at_held=0.001112..0.0011593, ready_at_start=1.08, ready_at_split=0.31205..1.08, match_a1=1.08..1.08, match_b1=-4.7635e-06..1.24e-06, match_a2=9.1079e-07..1.017e-06, match_b2=1.08, w_lat_first=3.375e-10..4.8e-10, m_lat_first=2.8928e-18..6.882e-18, expired_first=0.0064838..1.0877, expired_max=0.018097..1.1336, latch_count_c00=1 and 68 more
   detect ss_1p08V_125C: detect_ns=0.45057, ref_detect_ns=0.76584, precharge_ns=0.77045, two_miss_detect_ns=0.16356, latch_slack_ns=0.33037, reset_ns=0.23656, match_mlout_peak_v=0.0034138, latch_strays=0, detect_errors=0
   sl_path ss_1p08V_125C: w_key_r=7.025e-11, w_sl_r=2.3825e-10, w_slb_f=3.0425e-10, w_key_f=6.8e-11, w_sl_f=2.6625e-10, w_slb_r=3.2025e-10, h1_sl_min=1.0733, h1_slb_max=0.00078749, h2_sl_max=0.0046126, h2_slb_min=1.0796, o1_sl=4.7106e-05, o2_sl=1.08, sl_delay_ps=198.25, slb_delay_ps=252.25, sl_rise_ps=168, sl_fall_ps=198.25, slb_rise_ps=252.25, slb_fall_ps=234, sl_skew_ps=66, hold_errors=0
   row sa_loop_stability, met on the schematic: 57.3955 deg (at least 45) at ss_1p08V_125C
   row watchdog_recovery, met on the schematic: 0 (at most 0) at ss_1p08V_125C
   row write_path, met on the schematic: 0 (at most 0) at ss_1p08V_125C
   row control_sequence, missed on the schematic: 1 (at most 0) at ss_1p08V_125C
   row sa_headroom, met on the schematic: 420.365 mV (at least 150) at ss_1p08V_125C
   row n1_current_ratio, met on the schematic: 4.69428 (at least 2) at ss_1p08V_125C
   row sn_above_vm_i2, met on the schematic: 376.607 mV (at least 0) at ss_1p08V_125C
   row i2_above_i1, met on the schematic: 272.567 mV (at least 0) at ss_1p08V_125C
   row keeper_leak_ratio, met on the schematic: 7161.52 (at least 3) at ss_1p08V_125C
   row keeper_miss_ratio, met on the schematic: 9.51761 (at least 3) at ss_1p08V_125C
   Not a sign-off. Schematic of srss_sa, srss_ref, tcam_cell, sl_driver, match_latch and 18 more; runs in build/crossings/ss_1p08V_125C/spec

ff_1p08V_125C (signoff sim exit status 0)
-----------------------------------------

::

   sa_loop ff_1p08V_125C: vm_i1=0.31195, vm_i2=0.6476, vm_ref_i2=0.68961, headroom_mv=564.01, vm_i1_v=0.31195, vm_i2_v=0.6476, vm_ref_i2_v=0.68961, i2_above_i1_mv=335.64, ref_i2_above_i1_mv=377.65, vt_n1_v=0.20404, n1_current_ratio=6.8831, n1_current_ua=237.05, miss_current_ua=34.44, settled_ml_v=0.2918, settled_cs_v=0.69594, settled_sn_v=1.0268, ml_above_vm_i1_mv=-20.149, sn_above_vm_i2_mv=337.21, settled_rmlout_v=2.4263e-05, ml0_ml_v=1.074, ml0_cs_v=2.975e-06, ml0_mlout_v=0.00010047, two_miss_ml_v=0.28145, two_miss_sn_v=0.97024, two_miss_mlout_v=0.00089931, keeper_ua=3.9639, leakage_na=23.539, keeper_leak_ratio=168.4, keeper_miss_ratio=8.6884, dc_gain_db=18.336 and 2 more
   watchdog ff_1p08V_125C: ready_first=1.08..1.08, ready_next=1.08..1.08, expired_next=0.035856..0.036258, go_seed=0.017306..1.0649, w_rdy=0..6.6185e-09, m_rdy=0..3.7515e-17, w_exp=0..1.485e-09, m_exp=0..1.2385e-17, w_clk=1.22e-10, w_mlrst=2.5185e-09..2.5409e-09, m_mlrst=4.8356e-17..4.8759e-17, w_pren=1.0784e-09, m_pren=1.9931e-17..1.9931e-17, w_rml=1.02e-09..1.0425e-09, m_rml=1.9125e-17..1.9535e-17, w_lat=2.775e-10, m_lat=5.5892e-18..5.5892e-18, w_rdyb=2.9835e-09, m_rdyb=5.7732e-17, latches_never_precharges=1, latch_excursions_never_precharges=2, recovery_errors_never_precharges=0, next_search_errors_never_precharges=0, go_at_1ns_never_precharges=0, watchdog_ns_never_precharges=5.2385, code3_launch_ps_never_precharges=419.44, code3_precharge_end_ps_never_precharges=780.02, code3_latch_ps_never_precharges=1020, code3_latch_to_mlrst_ps_never_precharges=179.97, code3_mlrst_to_ready_ps_never_precharges=382.48 and 111 more
   write ff_1p08V_125C: write_row1_ns=0.15, write_row3_ns=0.2, write_row4_ns=0.2, write_row6_ns=0.2, write_errors=0, write_ns=0.2
   control ff_1p08V_125C: w_clk=1.22e-10, w_dslb=1.5584e-09..5.721e-09, m_dslb=2.5836e-17..1.0675e-16, w_mlrst=1.1984e-09..5.3609e-09, m_mlrst=1.9796e-17..9.9711e-17, w_pren=3.9595e-10..1.0784e-09, m_pren=6.3904e-18..1.7774e-17, w_rml=3.15e-10..5.235e-09, m_rml=5.1723e-18..9.8836e-17, w_lat=2.175e-10..3e-10, m_lat=3.6652e-18..6.285e-18, w_ml=1.2624e-09..5.4624e-09, m_ml=2.1039e-17..1.0251e-16, w_sn=1.2364e-09..5.4214e-09, m_sn=2.0548e-17..1.0144e-16, w_rdy=1.641e-09..5.8035e-09, m_rdy=2.737e-17..1.0888e-16, ready_at_early=-0.0001364..-9.5156e-05, ready_at_held=0.0002672..0.00029622, ready_at_start=1.08, ready_at_split=1.08, match_a1=1.08, match_b1=1.9135e-05..1.9145e-05, match_a2=2.5266e-05..2.5286e-05, match_b2=1.08, w_lat_first=2.175e-10..3e-10, m_lat_first=1.7069e-18..3.614e-18, expired_first=0.0081388..1.0825, expired_max=0.02073..1.1212, latch_count_c00=1 and 68 more
   detect ff_1p08V_125C: detect_ns=0.3756, ref_detect_ns=0.62201, precharge_ns=0.48795, two_miss_detect_ns=0.12438, latch_slack_ns=0.2153, reset_ns=0.15611, match_mlout_peak_v=0.003952, latch_strays=0, detect_errors=0
   sl_path ff_1p08V_125C: w_key_r=7.025e-11, w_sl_r=1.8575e-10, w_slb_f=2.3e-10, w_key_f=7.025e-11, w_sl_f=1.9575e-10, w_slb_r=2.3025e-10, h1_sl_min=1.0751, h1_slb_max=0.00090544, h2_sl_max=0.0055721, h2_slb_min=1.0797, o1_sl=7.9256e-05, o2_sl=1.08, sl_delay_ps=125.5, slb_delay_ps=160, sl_rise_ps=115.5, sl_fall_ps=125.5, slb_rise_ps=160, slb_fall_ps=159.75, sl_skew_ps=44.25, hold_errors=0
   row sa_loop_stability, met on the schematic: 58.5462 deg (at least 45) at ff_1p08V_125C
   row watchdog_recovery, met on the schematic: 0 (at most 0) at ff_1p08V_125C
   row write_path, met on the schematic: 0 (at most 0) at ff_1p08V_125C
   row control_sequence, met on the schematic: 0 (at most 0) at ff_1p08V_125C
   row sa_headroom, met on the schematic: 564.007 mV (at least 150) at ff_1p08V_125C
   row n1_current_ratio, met on the schematic: 6.88306 (at least 2) at ff_1p08V_125C
   row sn_above_vm_i2, met on the schematic: 337.214 mV (at least 0) at ff_1p08V_125C
   row i2_above_i1, met on the schematic: 335.642 mV (at least 0) at ff_1p08V_125C
   row keeper_leak_ratio, met on the schematic: 168.395 (at least 3) at ff_1p08V_125C
   row keeper_miss_ratio, met on the schematic: 8.68837 (at least 3) at ff_1p08V_125C
   Not a sign-off. Schematic of srss_sa, srss_ref, tcam_cell, sl_driver, match_latch and 18 more; runs in build/crossings/ff_1p08V_125C/spec

ff_1p32V_m40C (signoff sim exit status 0)
-----------------------------------------

::

   sa_loop ff_1p32V_m40C: vm_i1=0.42511, vm_i2=0.75606, vm_ref_i2=0.80174, headroom_mv=553.38, vm_i1_v=0.42511, vm_i2_v=0.75606, vm_ref_i2_v=0.80174, i2_above_i1_mv=330.95, ref_i2_above_i1_mv=376.63, vt_n1_v=0.34152, n1_current_ratio=6.2328, n1_current_ua=478.21, miss_current_ua=76.725, settled_ml_v=0.40292, settled_cs_v=0.95914, settled_sn_v=1.2362, ml_above_vm_i1_mv=-22.183, sn_above_vm_i2_mv=434.49, settled_rmlout_v=5.6741e-08, ml0_ml_v=1.3199, ml0_cs_v=5.8202e-07, ml0_mlout_v=1.118e-07, two_miss_ml_v=0.39178, two_miss_sn_v=1.1439, two_miss_mlout_v=1.9286e-05, keeper_ua=9.8284, leakage_na=-0.19555, keeper_leak_ratio=50261, keeper_miss_ratio=7.8065, dc_gain_db=18.845 and 2 more
   watchdog ff_1p32V_m40C: ready_first=1.32..1.32, ready_next=1.32..1.32, expired_next=0.041198..0.070265, go_seed=0.011248..1.3087, w_rdy=0..3.0323e-09, m_rdy=0..1.1392e-17, w_exp=0..9.5249e-10, m_exp=0..4.6258e-18, w_clk=1.22e-10, w_mlrst=1.6595e-09..1.6747e-09, m_mlrst=3.0918e-17..3.1213e-17, w_pren=7.1455e-10..7.1469e-10, m_pren=1.2975e-17..1.2977e-17, w_rml=6.9705e-10..6.9719e-10, m_rml=1.2778e-17..1.2781e-17, w_lat=1.95e-10, m_lat=3.7552e-18..3.7553e-18, w_rdyb=1.9745e-09..1.9747e-09, m_rdyb=3.6979e-17..3.6982e-17, latches_never_precharges=1, latch_excursions_never_precharges=2, recovery_errors_never_precharges=0, next_search_errors_never_precharges=0, go_at_1ns_never_precharges=0, watchdog_ns_never_precharges=2.1396, code3_launch_ps_never_precharges=278.59, code3_precharge_end_ps_never_precharges=532.12, code3_latch_ps_never_precharges=674.89, code3_latch_to_mlrst_ps_never_precharges=105.09, code3_mlrst_to_ready_ps_never_precharges=255 and 111 more
   write ff_1p32V_m40C: write_row1_ns=0.1, write_row3_ns=0.13, write_row4_ns=0.13, write_row6_ns=0.13, write_errors=0, write_ns=0.13
   control ff_1p32V_m40C: w_clk=1.22e-10, w_dslb=1.0371e-09..2.8337e-09, m_dslb=1.6824e-17..4.8513e-17, w_mlrst=7.7463e-10..2.5787e-09, m_mlrst=1.254e-17..4.407e-17, w_pren=2.6136e-10..7.1463e-10, m_pren=4.1638e-18..1.1547e-17, w_rml=2.1132e-10..2.5043e-09, m_rml=3.4043e-18..4.323e-17, w_lat=1.575e-10..2.1407e-10, m_lat=2.5829e-18..3.8891e-18, w_ml=8.3463e-10..2.6537e-09, m_ml=1.3586e-17..4.561e-17, w_sn=8.1213e-10..2.6312e-09, m_sn=1.3198e-17..4.5155e-17, w_rdy=1.0971e-09..2.8937e-09, m_rdy=1.7871e-17..4.9735e-17, ready_at_early=-0.00051834..0.00020828, ready_at_held=2.7814e-06..2.8063e-06, ready_at_start=1.32, ready_at_split=1.32, match_a1=1.32, match_b1=4.1047e-08..4.105e-08, match_a2=5.691e-08..5.7335e-08, match_b2=1.32, w_lat_first=1.4978e-10..2.025e-10, m_lat_first=1.1079e-18..1.789e-18, expired_first=0.0088951..1.3282, expired_max=0.021346..1.371, latch_count_c00=1 and 68 more
   detect ff_1p32V_m40C: detect_ns=0.21016, ref_detect_ns=0.32357, precharge_ns=0.34095, two_miss_detect_ns=0.073479, latch_slack_ns=0.1432, reset_ns=0.10149, match_mlout_peak_v=0.0039372, latch_strays=0, detect_errors=0
   sl_path ff_1p32V_m40C: w_key_r=7.025e-11, w_sl_r=1.4825e-10, w_slb_f=1.76e-10, w_key_f=7.025e-11, w_sl_f=1.5575e-10, w_slb_r=1.7825e-10, h1_sl_min=1.316, h1_slb_max=0.00076371, h2_sl_max=0.0055224, h2_slb_min=1.3196, o1_sl=3.9622e-06, o2_sl=1.32, sl_delay_ps=85.5, slb_delay_ps=108, sl_rise_ps=78, sl_fall_ps=85.5, slb_rise_ps=108, slb_fall_ps=105.75, sl_skew_ps=27.75, hold_errors=0
   row sa_loop_stability, met on the schematic: 53.9032 deg (at least 45) at ff_1p32V_m40C
   row watchdog_recovery, met on the schematic: 0 (at most 0) at ff_1p32V_m40C
   row write_path, met on the schematic: 0 (at most 0) at ff_1p32V_m40C
   row control_sequence, met on the schematic: 0 (at most 0) at ff_1p32V_m40C
   row sa_headroom, met on the schematic: 553.378 mV (at least 150) at ff_1p32V_m40C
   row n1_current_ratio, met on the schematic: 6.23275 (at least 2) at ff_1p32V_m40C
   row sn_above_vm_i2, met on the schematic: 434.491 mV (at least 0) at ff_1p32V_m40C
   row i2_above_i1, met on the schematic: 330.952 mV (at least 0) at ff_1p32V_m40C
   row keeper_leak_ratio, met on the schematic: 50261.3 (at least 3) at ff_1p32V_m40C
   row keeper_miss_ratio, met on the schematic: 7.80648 (at least 3) at ff_1p32V_m40C
   Not a sign-off. Schematic of srss_sa, srss_ref, tcam_cell, sl_driver, match_latch and 18 more; runs in build/crossings/ff_1p32V_m40C/spec

ff_1p32V_125C_wcs (signoff sim exit status 0)
---------------------------------------------

::

   sa_loop ff_1p32V_125C_wcs: vm_i1=0.37209, vm_i2=0.80322, vm_ref_i2=0.85297, headroom_mv=740.66, vm_i1_v=0.37209, vm_i2_v=0.80322, vm_ref_i2_v=0.85297, i2_above_i1_mv=431.13, ref_i2_above_i1_mv=480.88, vt_n1_v=0.20725, n1_current_ratio=7.4532, n1_current_ua=411.11, miss_current_ua=55.158, settled_ml_v=0.34931, settled_cs_v=0.81307, settled_sn_v=1.2511, ml_above_vm_i1_mv=-22.777, sn_above_vm_i2_mv=398.15, settled_rmlout_v=2.2978e-05, ml0_ml_v=1.3142, ml0_cs_v=4.9518e-06, ml0_mlout_v=9.925e-05, two_miss_ml_v=0.3376, two_miss_sn_v=1.1784, two_miss_mlout_v=0.0015749, keeper_ua=6.2421, leakage_na=24.154, keeper_leak_ratio=258.43, keeper_miss_ratio=8.8365, dc_gain_db=18.558 and 2 more
   watchdog ff_1p32V_125C_wcs: ready_first=1.32..1.32, ready_next=1.32, expired_next=0.047572..0.047762, go_seed=0.014472..1.3065, w_rdy=0..5.187e-09, m_rdy=0..2.5219e-17, w_exp=0..1.0775e-09, m_exp=0..7.5417e-18, w_clk=1.22e-10, w_mlrst=1.812e-09, m_mlrst=3.3947e-17, w_pren=7.9199e-10, m_pren=1.4434e-17..1.4434e-17, w_rml=7.6548e-10, m_rml=1.4098e-17, w_lat=2.025e-10, m_lat=3.9324e-18, w_rdyb=2.1495e-09, m_rdyb=4.0503e-17, latches_never_precharges=1, latch_excursions_never_precharges=2, recovery_errors_never_precharges=0, next_search_errors_never_precharges=0, go_at_1ns_never_precharges=0, watchdog_ns_never_precharges=4.192, code3_launch_ps_never_precharges=306.48, code3_precharge_end_ps_never_precharges=585.5, code3_latch_ps_never_precharges=719.81, code3_latch_to_mlrst_ps_never_precharges=120.23, code3_mlrst_to_ready_ps_never_precharges=277.51 and 111 more
   write ff_1p32V_125C_wcs: write_row1_ns=0.11, write_row3_ns=0.15, write_row4_ns=0.15, write_row6_ns=0.15, write_errors=0, write_ns=0.15
   control ff_1p32V_125C_wcs: w_clk=1.22e-10, w_dslb=1.1255e-09..4.5224e-09, m_dslb=1.8338e-17..8.1367e-17, w_mlrst=8.4798e-10..4.2674e-09, m_mlrst=1.3782e-17..7.6651e-17, w_pren=2.8486e-10..7.6949e-10, m_pren=4.5495e-18..1.2476e-17, w_rml=2.4517e-10..4.1719e-09, m_rml=3.9647e-18..7.5699e-17, w_lat=1.65e-10..2.025e-10, m_lat=2.7182e-18..4.0201e-18, w_ml=9.2298e-10..4.3649e-09, m_ml=1.5091e-17..7.8877e-17, w_sn=9.0048e-10..4.2974e-09, m_sn=1.4699e-17..7.7448e-17, w_rdy=1.1855e-09..4.6049e-09, m_rdy=1.9396e-17..8.3214e-17, ready_at_early=-0.0011999..-0.00018969, ready_at_held=0.0001521..0.00015261, ready_at_start=1.32, ready_at_split=1.32, match_a1=1.32, match_b1=1.9551e-05..1.9555e-05, match_a2=2.3843e-05..2.385e-05, match_b2=1.32, w_lat_first=1.625e-10..2.175e-10, m_lat_first=1.2143e-18..2.2138e-18, expired_first=0.0098927..1.3064, expired_max=0.02389..1.355, latch_count_c00=1 and 68 more
   detect ff_1p32V_125C_wcs: detect_ns=0.3099, ref_detect_ns=0.49334, precharge_ns=0.36866, two_miss_detect_ns=0.094835, latch_slack_ns=0.15505, reset_ns=0.11669, match_mlout_peak_v=0.0044599, latch_strays=0, detect_errors=0
   sl_path ff_1p32V_125C_wcs: w_key_r=7.025e-11, w_sl_r=1.5575e-10, w_slb_f=1.88e-10, w_key_f=7.025e-11, w_sl_f=1.64e-10, w_slb_r=1.8825e-10, h1_sl_min=1.3153, h1_slb_max=0.00095409, h2_sl_max=0.0064862, h2_slb_min=1.3196, o1_sl=7.3173e-05, o2_sl=1.32, sl_delay_ps=93.75, slb_delay_ps=118, sl_rise_ps=85.5, sl_fall_ps=93.75, slb_rise_ps=118, slb_fall_ps=117.75, sl_skew_ps=32.25, hold_errors=0
   row sa_loop_stability, met on the schematic: 58.2623 deg (at least 45) at ff_1p32V_125C_wcs
   row watchdog_recovery, met on the schematic: 0 (at most 0) at ff_1p32V_125C_wcs
   row write_path, met on the schematic: 0 (at most 0) at ff_1p32V_125C_wcs
   row control_sequence, met on the schematic: 0 (at most 0) at ff_1p32V_125C_wcs
   row sa_headroom, met on the schematic: 740.664 mV (at least 150) at ff_1p32V_125C_wcs
   row n1_current_ratio, met on the schematic: 7.45321 (at least 2) at ff_1p32V_125C_wcs
   row sn_above_vm_i2, met on the schematic: 398.15 mV (at least 0) at ff_1p32V_125C_wcs
   row i2_above_i1, met on the schematic: 431.131 mV (at least 0) at ff_1p32V_125C_wcs
   row keeper_leak_ratio, met on the schematic: 258.432 (at least 3) at ff_1p32V_125C_wcs
   row keeper_miss_ratio, met on the schematic: 8.83653 (at least 3) at ff_1p32V_125C_wcs
   Not a sign-off. Schematic of srss_sa, srss_ref, tcam_cell, sl_driver, match_latch and 18 more; runs in build/crossings/ff_1p32V_125C_wcs/spec

ss_1p08V_m40C_bcs (signoff sim exit status 1)
---------------------------------------------

::

   sa_loop ss_1p08V_m40C_bcs: vm_i1=0.41631, vm_i2=0.58551, vm_ref_i2=0.59195, headroom_mv=225.51, vm_i1_v=0.41631, vm_i2_v=0.58551, vm_ref_i2_v=0.59195, i2_above_i1_mv=169.2, ref_i2_above_i1_mv=175.64, vt_n1_v=0.43818, n1_current_ratio=2.4334, n1_current_ua=69.178, miss_current_ua=28.429, settled_ml_v=0.39367, settled_cs_v=0.97045, settled_sn_v=1.0195, ml_above_vm_i1_mv=-22.638, sn_above_vm_i2_mv=427.56, settled_rmlout_v=1.185e-09, ml0_ml_v=1.08, ml0_cs_v=1.8133e-08, ml0_mlout_v=1.2189e-09, two_miss_ml_v=0.37521, two_miss_sn_v=0.9491, two_miss_mlout_v=1.8596e-08, keeper_ua=4.252, leakage_na=-0.0027328, keeper_leak_ratio=1.5559e+06, keeper_miss_ratio=6.6859, dc_gain_db=13.139 and 2 more
   watchdog ss_1p08V_m40C_bcs: ready_first=1.08, ready_next=1.08, expired_next=0.030423..0.030592, go_seed=0.04667..0.91476, w_rdy=0..8.0266e-09, m_rdy=0..5.2359e-17, w_exp=0..2.2425e-09, m_exp=0..2.1484e-17, w_clk=1.22e-10, w_mlrst=4.095e-09, m_mlrst=8.2592e-17..8.2592e-17, w_pren=1.8e-09..1.815e-09, m_pren=3.4239e-17..3.4538e-17, w_rml=1.6575e-09..1.68e-09, m_rml=3.2268e-17..3.2725e-17, w_lat=4.8e-10..4.95e-10, m_lat=1.0434e-17..1.0756e-17, w_rdyb=4.7795e-09..4.8065e-09, m_rdyb=9.7557e-17..9.8117e-17, latches_never_precharges=1, latch_excursions_never_precharges=2, recovery_errors_never_precharges=0, next_search_errors_never_precharges=0, go_at_1ns_never_precharges=0, watchdog_ns_never_precharges=5.949, code3_launch_ps_never_precharges=599.47, code3_precharge_end_ps_never_precharges=1297.5, code3_latch_ps_never_precharges=1657.5, code3_latch_to_mlrst_ps_never_precharges=240.03, code3_mlrst_to_ready_ps_never_precharges=585 and 111 more
   write ss_1p08V_m40C_bcs: write_row1_ns=0.26, write_row3_ns=0.32, write_row4_ns=0.32, write_row6_ns=0.32, write_errors=0, write_ns=0.32
   control ss_1p08V_m40C_bcs: w_clk=1.22e-10, w_dslb=2.4199e-09..7.5949e-09, m_dslb=4.1456e-17..1.4976e-16, w_mlrst=1.86e-09..6.9975e-09, m_mlrst=3.1716e-17..1.3729e-16, w_pren=6.825e-10..1.7775e-09, m_pren=1.1246e-17..3.0236e-17, w_rml=5.175e-10..6.8025e-09, m_rml=8.7562e-18..1.3658e-16, w_lat=3.6e-10..4.8e-10, m_lat=6.3275e-18..1.0867e-17, w_ml=1.9425e-09..7.1625e-09, m_ml=3.3509e-17..1.4225e-16, w_sn=1.92e-09..7.08e-09, m_sn=3.3056e-17..1.4016e-16, w_rdy=2.549e-09..7.7315e-09, m_rdy=4.4058e-17..1.5367e-16, ready_at_early=-0.00011117..-9.6192e-05, ready_at_held=0.0050087..0.0055278, ready_at_start=1.08, ready_at_split=1.08..1.08, match_a1=1.08, match_b1=1.1076e-07..1.276e-07, match_a2=4.2983e-09..2.6784e-08, match_b2=1.08, w_lat_first=3.6e-10..4.95e-10, m_lat_first=3.0894e-18..6.737e-18, expired_first=0.0055293..1.0861, expired_max=0.016267..1.1484, latch_count_c00=1 and 68 more
   detect ss_1p08V_m40C_bcs: detect_ns=0.40033, ref_detect_ns=0.60617, precharge_ns=0.78316, two_miss_detect_ns=0.1751, latch_slack_ns=0.33383, reset_ns=0.22128, match_mlout_peak_v=0.003407, latch_strays=0, detect_errors=0
   sl_path ss_1p08V_m40C_bcs: w_key_r=6.8e-11, w_sl_r=2.3375e-10, w_slb_f=3.02e-10, w_key_f=6.8e-11, w_sl_f=2.64e-10, w_slb_r=3.2025e-10, h1_sl_min=1.0735, h1_slb_max=0.00071985, h2_sl_max=0.0042384, h2_slb_min=1.0796, o1_sl=1.4397e-05, o2_sl=1.08, sl_delay_ps=196, slb_delay_ps=252.25, sl_rise_ps=165.75, sl_fall_ps=196, slb_rise_ps=252.25, slb_fall_ps=234, sl_skew_ps=68.25, hold_errors=0
   row sa_loop_stability, met on the schematic: 64.2259 deg (at least 45) at ss_1p08V_m40C_bcs
   row watchdog_recovery, missed on the schematic: 1 (at most 0) at ss_1p08V_m40C_bcs
   row write_path, met on the schematic: 0 (at most 0) at ss_1p08V_m40C_bcs
   row control_sequence, met on the schematic: 0 (at most 0) at ss_1p08V_m40C_bcs
   row sa_headroom, met on the schematic: 225.513 mV (at least 150) at ss_1p08V_m40C_bcs
   row n1_current_ratio, met on the schematic: 2.43339 (at least 2) at ss_1p08V_m40C_bcs
   row sn_above_vm_i2, met on the schematic: 427.56 mV (at least 0) at ss_1p08V_m40C_bcs
   row i2_above_i1, met on the schematic: 169.204 mV (at least 0) at ss_1p08V_m40C_bcs
   row keeper_leak_ratio, met on the schematic: 1555930 (at least 3) at ss_1p08V_m40C_bcs
   row keeper_miss_ratio, met on the schematic: 6.68592 (at least 3) at ss_1p08V_m40C_bcs
   Not a sign-off. Schematic of srss_sa, srss_ref, tcam_cell, sl_driver, match_latch and 18 more; runs in build/crossings/ss_1p08V_m40C_bcs/spec

Further run cycle_ff_1p32V_m40C, made as ``signoff sim crossings/wicketmatch_crossings.toml cycle --corner ff_1p32V_m40C --samples 0``.

cycle_ff_1p32V_m40C (signoff sim exit status 0)
-----------------------------------------------

::

   cycle ff_1p32V_m40C: match_errors=0, latch_errors=0, latch_runts=0, watchdog_latches=0, missing_searches=0, search_cycle_ns=1.6462, access_ns=1.2784, searches=4, errors=0, step_launch_ps=283.43, step_reference_precharge_ps=351.44, step_precharge_end_ps=76.922, step_reference_detect_ps=324.1, step_latch_ps=244.04, step_reset_ps=223.98, step_ready_ps=144.53, step_clk_to_keyen_ps=203.21, step_clk_to_release_ps=274.82, step_latch_to_mlrst_ps=113.59, residue_errors=0, residue_pct=0, releases=9
   row search_cycle, met on the schematic: 1.64615 ns (at most 3) at ff_1p32V_m40C
   row search_cycle_stretch, met on the schematic: 1.64615 ns (at most 2) at ff_1p32V_m40C
   row back_to_back, met on the schematic: 0 (at most 0) at ff_1p32V_m40C
   row reset_residue, met on the schematic: 0 (at most 0) at ff_1p32V_m40C
   Not a sign-off. Schematic of sl_driver, bl_driver, wl_driver, match_latch, ctl_inv and 17 more; runs in build/crossings/cycle_ff_1p32V_m40C/spec

