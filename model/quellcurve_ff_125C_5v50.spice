* quellcurve_ff_125C_5v50.spice: model parameters at ff_125C_5v50, fitted by scripts/model_bench.py in `signoff sim signoff/quellcurve.toml model --corner tt_027C_3v30,ss_n40C_3v00,ff_125C_5v50,sf_n40C_3v00 at commit 0ff4439` (make model)
.model quellcurve_model quellcurve
+ tnom                     = 27
+ vdd_nominal              = 3.3
+ vg                       = 1.10908331
+ vbe0                     = 0.6879181233
+ eta                      = 4.7778634
+ e0                       = 0.009856454517
+ e1                       = 3.20726921e-05
+ e2                       = -2.033706663e-08
+ e3                       = 2.909740013e-10
+ k0                       = 1.00001051
+ k1                       = -1.873005029e-07
+ fixed_0                  = 3.696849882
+ fixed_1                  = 3.696843462
+ fixed_2                  = 3.696836474
+ fixed_3                  = 3.696828943
+ fixed_4                  = 3.696820882
+ fixed_5                  = 3.696812319
+ fixed_6                  = 3.696803283
+ fixed_7                  = 3.696793793
+ fixed_8                  = 3.696783882
+ fixed_9                  = 3.696773567
+ fixed_10                 = 3.696762884
+ fixed_11                 = 3.696751857
+ step_0                   = 0.06729643849
+ step_1                   = 0.06727438116
+ step_2                   = 0.06725036621
+ step_3                   = 0.06722446765
+ step_4                   = 0.06719676354
+ step_5                   = 0.06716733596
+ step_6                   = 0.06713626997
+ step_7                   = 0.06710365305
+ step_8                   = 0.06706957386
+ step_9                   = 0.06703411896
+ step_10                  = 0.0669973646
+ step_11                  = 0.06695935151
+ r0                       = 36901.63326
+ r0_tc1                   = 0.0004967444316
+ r0_tc2                   = 1.196076791e-06
+ c0                       = 0.1654975055
+ c1                       = 0.001800693399
+ c2                       = -6.574755323e-08
+ c3                       = 4.221198259e-09
+ rb_ratio                 = 3.500000001
+ rb_ratio_slope           = -7.242129242e-12
+ core_offset              = 2.526417744e-07
+ core_offset_slope        = 4.097794452e-08
+ buffer_offset            = -3.021853549e-05
+ buffer_offset_slope      = -5.651189404e-09
+ buffer_gain              = 1.0625
+ buffer_gain_slope        = 1.395405519e-18
+ switch_beta              = 0.003420850067
+ switch_exponent          = 0.815130575
+ switch_threshold         = -1.150631238
+ switch_threshold_slope   = -0.000665100303
+ supply_slope             = -2.696352778e-05
