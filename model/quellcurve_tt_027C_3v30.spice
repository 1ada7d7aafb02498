* quellcurve_tt_027C_3v30.spice: model parameters at tt_027C_3v30, fitted by scripts/model_bench.py in `signoff sim signoff/quellcurve.toml model --corner tt_027C_3v30,ss_n40C_3v00,ff_125C_5v50,sf_n40C_3v00 at commit 0ff4439` (make model)
.model quellcurve_model quellcurve
+ tnom                     = 27
+ vdd_nominal              = 3.3
+ vg                       = 1.108912269
+ vbe0                     = 0.6884153066
+ eta                      = 4.784599219
+ e0                       = 0.009533197645
+ e1                       = 3.104682989e-05
+ e2                       = -2.311319094e-08
+ e3                       = 3.331833958e-10
+ k0                       = 1.000011071
+ k1                       = -1.961411491e-07
+ fixed_0                  = 3.696820813
+ fixed_1                  = 3.696814549
+ fixed_2                  = 3.696807728
+ fixed_3                  = 3.696800377
+ fixed_4                  = 3.69679251
+ fixed_5                  = 3.696784158
+ fixed_6                  = 3.696775339
+ fixed_7                  = 3.696766077
+ fixed_8                  = 3.696756402
+ fixed_9                  = 3.696746343
+ fixed_10                 = 3.696735917
+ fixed_11                 = 3.696725154
+ step_0                   = 0.06719651038
+ step_1                   = 0.06717498524
+ step_2                   = 0.06715154968
+ step_3                   = 0.06712627606
+ step_4                   = 0.06709924064
+ step_5                   = 0.06707052359
+ step_6                   = 0.06704020783
+ step_7                   = 0.06700837873
+ step_8                   = 0.06697512267
+ step_9                   = 0.06694052353
+ step_10                  = 0.06690465253
+ step_11                  = 0.06686754041
+ r0                       = 42935.30238
+ r0_tc1                   = 0.0004970085195
+ r0_tc2                   = 1.196712729e-06
+ c0                       = 0.1644757769
+ c1                       = 0.00179902026
+ c2                       = -7.793886989e-08
+ c3                       = 4.223862037e-09
+ rb_ratio                 = 3.5
+ rb_ratio_slope           = 7.471882058e-12
+ core_offset              = 7.941432387e-07
+ core_offset_slope        = 4.009893597e-08
+ buffer_offset            = -3.044706129e-05
+ buffer_offset_slope      = -2.162373944e-09
+ buffer_gain              = 1.0625
+ buffer_gain_slope        = 1.395405519e-18
+ switch_beta              = 0.003497457993
+ switch_exponent          = 0.8777873877
+ switch_threshold         = -0.8089991945
+ switch_threshold_slope   = -0.001574791874
+ supply_slope             = -1.926586882e-05
