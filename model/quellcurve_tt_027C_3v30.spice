* quellcurve_tt_027C_3v30.spice: model parameters at tt_027C_3v30, fitted by scripts/model_bench.py in `signoff sim signoff/quellcurve.toml model --corner tt_027C_3v30,ss_n40C_3v00,ff_125C_5v50,sf_n40C_3v00 at commit 4c6c6b1` (make model)
.model quellcurve_model quellcurve
+ tnom                     = 27
+ vdd_nominal              = 3.3
+ vg                       = 1.108913208
+ vbe0                     = 0.688415408
+ eta                      = 4.784568252
+ e0                       = 0.009536610442
+ e1                       = 3.103110774e-05
+ e2                       = -2.296690754e-08
+ e3                       = 3.323110218e-10
+ k0                       = 1.000011042
+ k1                       = -1.9558509e-07
+ fixed_0                  = 3.696820814
+ fixed_1                  = 3.696814547
+ fixed_2                  = 3.69680773
+ fixed_3                  = 3.696800378
+ fixed_4                  = 3.696792511
+ fixed_5                  = 3.69678416
+ fixed_6                  = 3.696775339
+ fixed_7                  = 3.696766077
+ fixed_8                  = 3.696756405
+ fixed_9                  = 3.696746342
+ fixed_10                 = 3.696735917
+ fixed_11                 = 3.696725154
+ step_0                   = 0.0671965104
+ step_1                   = 0.06717498521
+ step_2                   = 0.06715154972
+ step_3                   = 0.06712627608
+ step_4                   = 0.06709924066
+ step_5                   = 0.06707052361
+ step_6                   = 0.06704020781
+ step_7                   = 0.06700837873
+ step_8                   = 0.06697512273
+ step_9                   = 0.06694052352
+ step_10                  = 0.06690465252
+ step_11                  = 0.06686754041
+ r0                       = 42935.30237
+ r0_tc1                   = 0.0004970085231
+ r0_tc2                   = 1.1967127e-06
+ c0                       = 0.1644795065
+ c1                       = 0.0017989772
+ c2                       = -7.789097086e-08
+ c3                       = 4.232850631e-09
+ rb_ratio                 = 3.500000001
+ rb_ratio_slope           = -6.143979768e-12
+ core_offset              = 7.939326256e-07
+ core_offset_slope        = 4.006059787e-08
+ buffer_offset            = -3.855781715e-05
+ buffer_offset_slope      = -1.068132987e-08
+ buffer_gain              = 1.0625
+ buffer_gain_slope        = 1.395405519e-18
+ switch_beta              = 0.003497458219
+ switch_exponent          = 0.8777874161
+ switch_threshold         = -0.8089986984
+ switch_threshold_slope   = -0.001574792365
+ supply_slope             = -2.428249776e-05
