* quellcurve_sf_n40C_3v00.spice: model parameters at sf_n40C_3v00, fitted by scripts/model_bench.py in `signoff sim signoff/quellcurve.toml model --corner tt_027C_3v30,ss_n40C_3v00,ff_125C_5v50,sf_n40C_3v00 at commit 4c6c6b1` (make model)
.model quellcurve_model quellcurve
+ tnom                     = 27
+ vdd_nominal              = 3.3
+ vg                       = 1.109341843
+ vbe0                     = 0.6883560768
+ eta                      = 4.774004452
+ e0                       = 0.009775745238
+ e1                       = 3.048277083e-05
+ e2                       = -1.881721202e-08
+ e3                       = 3.232361487e-10
+ k0                       = 1.000011133
+ k1                       = -1.97099465e-07
+ fixed_0                  = 3.696820809
+ fixed_1                  = 3.69681455
+ fixed_2                  = 3.696807729
+ fixed_3                  = 3.696800374
+ fixed_4                  = 3.696792511
+ fixed_5                  = 3.696784159
+ fixed_6                  = 3.696775338
+ fixed_7                  = 3.696766077
+ fixed_8                  = 3.696756403
+ fixed_9                  = 3.696746342
+ fixed_10                 = 3.696735917
+ fixed_11                 = 3.696725156
+ step_0                   = 0.06719651034
+ step_1                   = 0.06717498526
+ step_2                   = 0.0671515497
+ step_3                   = 0.06712627604
+ step_4                   = 0.06709924067
+ step_5                   = 0.06707052361
+ step_6                   = 0.0670402078
+ step_7                   = 0.06700837872
+ step_8                   = 0.06697512265
+ step_9                   = 0.06694052337
+ step_10                  = 0.06690465172
+ step_11                  = 0.06686753666
+ r0                       = 42935.30238
+ r0_tc1                   = 0.0004970085212
+ r0_tc2                   = 1.196712702e-06
+ c0                       = 0.1644645736
+ c1                       = 0.001789347022
+ c2                       = -2.391997387e-08
+ c3                       = 4.102611665e-09
+ rb_ratio                 = 3.5
+ rb_ratio_slope           = 1.3747132e-13
+ core_offset              = 4.225663395e-07
+ core_offset_slope        = 2.993987151e-08
+ buffer_offset            = -3.83736725e-05
+ buffer_offset_slope      = -1.293210982e-08
+ buffer_gain              = 1.0625
+ buffer_gain_slope        = 1.395405519e-18
+ switch_beta              = 0.003373366772
+ switch_exponent          = 0.8360626526
+ switch_threshold         = -1.214712111
+ switch_threshold_slope   = -0.0009319598232
+ supply_slope             = -4.340007944e-05
