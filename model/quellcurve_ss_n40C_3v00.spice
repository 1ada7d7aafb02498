* quellcurve_ss_n40C_3v00.spice: model parameters at ss_n40C_3v00, fitted by scripts/model_bench.py in `signoff sim signoff/quellcurve.toml model --corner tt_027C_3v30,ss_n40C_3v00,ff_125C_5v50,sf_n40C_3v00 at commit 0ff4439` (make model)
.model quellcurve_model quellcurve
+ tnom                     = 27
+ vdd_nominal              = 3.3
+ vg                       = 1.108770937
+ vbe0                     = 0.689041546
+ eta                      = 4.789863969
+ e0                       = 0.009282422811
+ e1                       = 3.021940447e-05
+ e2                       = -2.481675547e-08
+ e3                       = 3.718940582e-10
+ k0                       = 1.000011634
+ k1                       = -2.051123784e-07
+ fixed_0                  = 3.696808352
+ fixed_1                  = 3.696802154
+ fixed_2                  = 3.696795409
+ fixed_3                  = 3.696788132
+ fixed_4                  = 3.696780347
+ fixed_5                  = 3.696772082
+ fixed_6                  = 3.696763359
+ fixed_7                  = 3.696754198
+ fixed_8                  = 3.696744624
+ fixed_9                  = 3.696734668
+ fixed_10                 = 3.696724355
+ fixed_11                 = 3.696713708
+ step_0                   = 0.06715366621
+ step_1                   = 0.06713236953
+ step_2                   = 0.06710918283
+ step_3                   = 0.06708417741
+ step_4                   = 0.06705742899
+ step_5                   = 0.06702901683
+ step_6                   = 0.06699902308
+ step_7                   = 0.06696753212
+ step_8                   = 0.06693462916
+ step_9                   = 0.06690039651
+ step_10                  = 0.06686490223
+ step_11                  = 0.06682816855
+ r0                       = 48490.49419
+ r0_tc1                   = 0.0004971217474
+ r0_tc2                   = 1.196985305e-06
+ c0                       = 0.1635335076
+ c1                       = 0.00179741067
+ c2                       = -9.021380244e-08
+ c3                       = 4.242179787e-09
+ rb_ratio                 = 3.500000001
+ rb_ratio_slope           = -8.680404871e-12
+ core_offset              = 1.378667177e-06
+ core_offset_slope        = 4.095259892e-08
+ buffer_offset            = -3.11003884e-05
+ buffer_offset_slope      = 5.67298142e-10
+ buffer_gain              = 1.0625
+ buffer_gain_slope        = 1.395405519e-18
+ switch_beta              = 0.003568745934
+ switch_exponent          = 0.9384549815
+ switch_threshold         = -0.4980554502
+ switch_threshold_slope   = -0.002349487089
+ supply_slope             = -9.554799054e-06
