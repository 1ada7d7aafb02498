* quellcurve_ff_125C_5v50.spice: model parameters at ff_125C_5v50, fitted by scripts/model_bench.py in `signoff sim signoff/quellcurve.toml model --corner tt_027C_3v30,ss_n40C_3v00,ff_125C_5v50,sf_n40C_3v00 at commit 4c6c6b1` (make model)
.model quellcurve_model quellcurve
+ tnom                     = 27
+ vdd_nominal              = 3.3
+ vg                       = 1.109084126
+ vbe0                     = 0.6879182496
+ eta                      = 4.777835012
+ e0                       = 0.009861080213
+ e1                       = 3.206322928e-05
+ e2                       = -2.0195234e-08
+ e3                       = 2.90092006e-10
+ k0                       = 1.00001048
+ k1                       = -1.867098629e-07
+ fixed_0                  = 3.696849884
+ fixed_1                  = 3.696843465
+ fixed_2                  = 3.696836477
+ fixed_3                  = 3.69682894
+ fixed_4                  = 3.696820881
+ fixed_5                  = 3.696812319
+ fixed_6                  = 3.696803285
+ fixed_7                  = 3.696793794
+ fixed_8                  = 3.696783879
+ fixed_9                  = 3.696773567
+ fixed_10                 = 3.696762884
+ fixed_11                 = 3.696751857
+ step_0                   = 0.06729643852
+ step_1                   = 0.06727438121
+ step_2                   = 0.06725036627
+ step_3                   = 0.0672244676
+ step_4                   = 0.06719676352
+ step_5                   = 0.06716733594
+ step_6                   = 0.06713627001
+ step_7                   = 0.06710365306
+ step_8                   = 0.06706957381
+ step_9                   = 0.06703411898
+ step_10                  = 0.06699736459
+ step_11                  = 0.06695935152
+ r0                       = 36901.63326
+ r0_tc1                   = 0.0004967444324
+ r0_tc2                   = 1.196076807e-06
+ c0                       = 0.1655003067
+ c1                       = 0.001800664076
+ c2                       = -6.574496367e-08
+ c3                       = 4.228716068e-09
+ rb_ratio                 = 3.5
+ rb_ratio_slope           = -1.157064081e-11
+ core_offset              = 2.596568857e-07
+ core_offset_slope        = 4.120171474e-08
+ buffer_offset            = -3.845028334e-05
+ buffer_offset_slope      = -1.492569704e-08
+ buffer_gain              = 1.0625
+ buffer_gain_slope        = 1.395405519e-18
+ switch_beta              = 0.003420850345
+ switch_exponent          = 0.8151305835
+ switch_threshold         = -1.150630595
+ switch_threshold_slope   = -0.0006651001174
+ supply_slope             = -3.246530841e-05
