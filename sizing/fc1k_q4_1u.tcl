# written by bin/weakloop size fc=1k q=4 budget=1u -list slow_cold,fast_wcs,fast_hot_bcs,fast_hot_3v0
# the request is not met at 4 listed crossings, which the record names:
#   slow_cold: section 1 output IDC keeps 2.6 nA at corner slow_cold, less than its margin of 23.3 nA
#   slow_cold: section 1 lossless state Ix keeps 2.6 nA at corner slow_cold, less than its margin of 23.3 nA
#   slow_cold: section 2 output IDC keeps 0.7 nA at corner slow_cold, less than its margin of 6.1 nA
#   slow_cold: section 2 lossless state Ix keeps 0.7 nA at corner slow_cold, less than its margin of 6.1 nA
#   fast_wcs: section 1 output IDC keeps 2.6 nA at corner fast_wcs, less than its margin of 23.3 nA
#   fast_wcs: section 1 lossless state Ix keeps 2.6 nA at corner fast_wcs, less than its margin of 23.3 nA
#   fast_wcs: section 2 output IDC keeps 0.7 nA at corner fast_wcs, less than its margin of 6.1 nA
#   fast_wcs: section 2 lossless state Ix keeps 0.7 nA at corner fast_wcs, less than its margin of 6.1 nA
#   fast_hot_3v0: the flipped followers of section 1 keep 72 mV of Vsd at span_lo at corner fast_hot_3v0, less than its margin of 153 mV
#   fast_hot_bcs: the flipped followers of section 1 keep 72 mV of Vsd at span_lo at corner fast_hot_bcs, less than its margin of 153 mV

# INPUTS
set a                  1
set abeta_n            0.005
set abeta_p            0.004
set avt_n              0.007
set avt_p              0.0045
set bcs_corner         fast_hot_3v0
set budget             1e-06
set c                  9.99925e-12
set c_bcs              9.00387e-12
set c_most             1.05e-11
set cap_side           40.77 ;# 10 pF, the largest the plan allows: the loop phase binds and is not met, Q times the sum of phi 0.332 against 0.1
set cap_units          4
set cascode_vt         4
set copies_per_section 7
set divider_min        2e+08
set dr_at_5p           35
set dr_least           30
set fc                 1000
set fc_spread_most     0.05
set fcascode_fingers   32
set fcascode_l         0.5
set fcascode_units     1
set fcascode_w         256 ;# W/L 512, 16 times the loop device's W/L of 32, for the follower's Vsd
set follower_vt        4
set geometry_cap       integ_cmim_10
set geometry_hold      hold_p1x10
set geometry_loop      loop_p32x2m2
set geometry_lpf1_rail rail_p20x1
set geometry_ncascode  ncascode_n64x1
set geometry_nmirror   nmirror_n16x25
set geometry_nwell     nwell
set geometry_pcascode  pcascode_p64x1
set geometry_pmirror   qpath_p20x20
set geometry_rail      rail_p2x2
set geometry_ref       ref_rppd
set geometry_shift     shift_p1x10
set greatest_corner    slow
set greatest_scale     1.0727673
set hold_fingers       1
set hold_l             10
set hold_units         1
set hold_vt            3
set hold_w             1
set ibias_div          16
set idc_div            8
set iin                1e-07
set iin_state          4.3032772e-08
set input_peak         3e-08
set kick_fingers       1
set kick_l             10
set kick_units         1
set kick_w             1
set least_corner       fast
set least_scale        0.87142886
set lift_fingers       1
set lift_l             10
set lift_units         1
set lift_w             1
set listed             {slow_cold {{section 1 output IDC keeps 2.6 nA at corner slow_cold, less than its margin of 23.3 nA} {section 1 lossless state Ix keeps 2.6 nA at corner slow_cold, less than its margin of 23.3 nA} {section 2 output IDC keeps 0.7 nA at corner slow_cold, less than its margin of 6.1 nA} {section 2 lossless state Ix keeps 0.7 nA at corner slow_cold, less than its margin of 6.1 nA}} fast_wcs {{section 1 output IDC keeps 2.6 nA at corner fast_wcs, less than its margin of 23.3 nA} {section 1 lossless state Ix keeps 2.6 nA at corner fast_wcs, less than its margin of 23.3 nA} {section 2 output IDC keeps 0.7 nA at corner fast_wcs, less than its margin of 6.1 nA} {section 2 lossless state Ix keeps 0.7 nA at corner fast_wcs, less than its margin of 6.1 nA}} fast_hot_3v0 {{the flipped followers of section 1 keep 72 mV of Vsd at span_lo at corner fast_hot_3v0, less than its margin of 153 mV}} fast_hot_bcs {{the flipped followers of section 1 keep 72 mV of Vsd at span_lo at corner fast_hot_bcs, less than its margin of 153 mV}}}
set loop_fingers       2
set loop_l             2
set loop_share         0.02
set loop_unit_w        32
set loop_units         2
set loop_w             64 ;# W/L 32: weak inversion ends 2.38 times above the largest loop current, 257 nA at fast; 128 um2: 1.40% of sigma(fc)/fc
set lpf1_area          24462.8
set lpf1_rail_fingers  2
set lpf1_rail_l        1
set lpf1_rail_units    1
set lpf1_rail_w        20
set margin             0.2
set margin_v           0.03
set master_div         32
set mirror_share       0.02
set mirror_units       4
set n                  1.5603212
set n_n                1.37715
set ncascode_fingers   2
set ncascode_l         1
set ncascode_units     1
set ncascode_w         64 ;# W/L 64: the mirror device keeps 4.62 Vt of Vds, at least 4 Vt and at most 7.24 Vt at 85 C
set nmirror_fingers    1
set nmirror_l          25
set nmirror_units      1
set nmirror_w          16 ;# 400 um2: 0.98% of sigma(fc)/fc, within 2.0%
set pcascode_fingers   2
set pcascode_l         1
set pcascode_units     1
set pcascode_w         64 ;# W/L 64: the mirror device keeps 4.17 Vt of Vds, at least 4 Vt and at most 7.24 Vt at 85 C
set phase_budget       0.1
set plate_f            2.15382e-14
set pmirror_fingers    1
set pmirror_l          20
set pmirror_units      1
set pmirror_w          20 ;# 400 um2: with the sink, sigma(Q)/Q 9.2%, within 10%
set q                  4
set q2_most            0.9
set q_spread_most      0.1
set quad_area          4719.62
set rail_fingers       1
set rail_l             2
set rail_units         1
set rail_w             2 ;# W/L 1: the e nodes of section 2 keep 111 mV under vdd at span_hi at fast, 90 mV needed; the flipped followers of section 1 keep 245 mV of Vsd at span_lo at slow, 153 mV needed
set ref_k              8
set ref_l              2050
set ref_pair_area      100
set ref_r              1041160
set ref_w              0.5
set reference_branches 2.5
set section_bcs_f      7.4844375e-13
set section_f          6.974125e-13
set section_high_f     7.4844375e-13
set section_low_f      7.4844375e-13
set section_mirror_units 24
set sense_fingers      1
set sense_l            10
set sense_units        1
set sense_w            8
set shift_fingers      1
set shift_l            10
set shift_units        1
set shift_w            1
set span_div           4
set span_lower         12
set span_upper         12
set startup_limit      5e-09
set tail_div           2
set tap_lower          5
set tap_upper          2
set temp               27
set tree_units         8
set tune_pair_area     100
set vout               1.65
set wi_margin          1.2

# DERIVED
set channel_area       116729.68
set divider_current    1.0028485e-09
set f_unity            1000
set generator_tt       2.281834e-07
set i_ref              5.1658344e-08
set ia                 5.0820273e-09
set ib                 2.5410136e-09
set ibias1_units       1.0553568
set ibias2_units       0.22278181
set idc1               1.6362677e-07
set idc1_units         1.58374
set idc2               4.3032772e-08
set idc2_units         0.41651328
set iin1               2.1807193e-07
set iin2               4.6034157e-08
set ilossless          2.5410136e-09
set im                 1.6143232e-09
set iq1                3.3865104e-09
set iq1_width          1.33274
set iq2                5.5415889e-09
set iq2_width          2.1808576
set lpf1_sigma_f3db    0.02102864
set master_width       0.6353068
set ncascode_vds       0.11936975
set pcascode_vds       0.10797022
set phase_high         0.33249869
set phase_low          0.33249869
set phase_product      0.33249869
set phi                0.069746481
set phi_bcs            0.083124673
set q1                 3.8023757
set q2                 0.9
set ratio              0.29221498
set sigma_fc           0.029645919
set sigma_q            0.091969467
set source_unit        1.2914586e-08
set span_current       1.2914586e-08
set span_high_factor   14.4
set span_low_factor    0.1
set span_ratio         144
set span_v             0.2005697
set supply_high        1.3873236e-06
set supply_tt          6.9722797e-07
set supply_worst       7.4759952e-07
set tail               2.5829172e-08
set tap_fraction       0.4633142
set tap_ratio          10
set vt                 0.025864926
