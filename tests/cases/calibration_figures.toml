# Made-up development figures for the calibration model, not from a simulation.
# Written by make_calibration_figures.py.
spine_delay_ps_v095 = 78.947
clk_q_ps_v095 = 19.64
setup_ps_v095 = 6.547
path_ps_tap0_trim0_v095 = 111.294
path_ps_tap0_trim32_v095 = 139.226
path_ps_tap0_trim63_v095 = 166.286
path_ps_tap7_trim0_v095 = 241.136
path_ps_tap7_trim32_v095 = 269.069
path_ps_tap7_trim63_v095 = 296.128
path_ps_tap15_trim0_v095 = 389.527
path_ps_tap15_trim32_v095 = 417.46
path_ps_tap15_trim63_v095 = 444.52
spine_delay_ps_v100 = 75.0
clk_q_ps_v100 = 18.0
setup_ps_v100 = 6.0
path_ps_tap0_trim0_v100 = 102.0
path_ps_tap0_trim32_v100 = 127.6
path_ps_tap0_trim63_v100 = 152.4
path_ps_tap7_trim0_v100 = 221.0
path_ps_tap7_trim32_v100 = 246.6
path_ps_tap7_trim63_v100 = 271.4
path_ps_tap15_trim0_v100 = 357.0
path_ps_tap15_trim32_v100 = 382.6
path_ps_tap15_trim63_v100 = 407.4
spine_delay_ps_v105 = 71.429
clk_q_ps_v105 = 16.567
setup_ps_v105 = 5.522
path_ps_tap0_trim0_v105 = 93.881
path_ps_tap0_trim32_v105 = 117.443
path_ps_tap0_trim63_v105 = 140.269
path_ps_tap7_trim0_v105 = 203.409
path_ps_tap7_trim32_v105 = 226.971
path_ps_tap7_trim63_v105 = 249.797
path_ps_tap15_trim0_v105 = 328.584
path_ps_tap15_trim32_v105 = 352.146
path_ps_tap15_trim63_v105 = 374.972
trim_step_max_ps = 0.8
trim_span_ps = 50.4
tap_step_ps = 17.0
trim_span_over_tap_step = 2.9647
sensitivity_pct_3p0_code0 = 0.25
sensitivity_deg_3p0_code0 = 0.0
sensitivity_ghz_3p0_code0 = 3.0
sensitivity_pct_3p0_code15 = 2.5
sensitivity_deg_3p0_code15 = 10.0
sensitivity_ghz_3p0_code15 = 3.0
sensitivity_pct_4p0_code0 = 0.25
sensitivity_deg_4p0_code0 = 0.0
sensitivity_ghz_4p0_code0 = 4.0
sensitivity_pct_4p0_code15 = 2.5
sensitivity_deg_4p0_code15 = 10.0
sensitivity_ghz_4p0_code15 = 4.0
sensitivity_pct_4p5_code0 = 0.25
sensitivity_deg_4p5_code0 = 0.0
sensitivity_ghz_4p5_code0 = 4.5
sensitivity_pct_4p5_code15 = 2.5
sensitivity_deg_4p5_code15 = 10.0
sensitivity_ghz_4p5_code15 = 4.5
