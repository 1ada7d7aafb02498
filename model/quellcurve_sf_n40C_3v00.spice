* quellcurve_sf_n40C_3v00.spice: model parameters at sf_n40C_3v00, fitted by scripts/model_bench.py in `signoff sim signoff/quellcurve.toml model --corner tt_027C_3v30,ss_n40C_3v00,ff_125C_5v50,sf_n40C_3v00 at commit 0ff4439` (make model)
.model quellcurve_model quellcurve
+ tnom                     = 27
+ vdd_nominal              = 3.3
+ vg                       = 1.109341212
+ vbe0                     = 0.688356006
+ eta                      = 4.774026873
+ e0                       = 0.009773368392
+ e1                       = 3.049185398e-05
+ e2                       = -1.891826608e-08
+ e3                       = 3.23903081e-10
+ k0                       = 1.000011164
+ k1                       = -1.976959262e-07
+ fixed_0                  = 3.696820808
+ fixed_1                  = 3.696814545
+ fixed_2                  = 3.696807727
+ fixed_3                  = 3.696800381
+ fixed_4                  = 3.696792512
+ fixed_5                  = 3.696784158
+ fixed_6                  = 3.696775338
+ fixed_7                  = 3.69676608
+ fixed_8                  = 3.696756404
+ fixed_9                  = 3.696746341
+ fixed_10                 = 3.696735914
+ fixed_11                 = 3.696725154
+ step_0                   = 0.06719651035
+ step_1                   = 0.06717498519
+ step_2                   = 0.06715154968
+ step_3                   = 0.06712627614
+ step_4                   = 0.06709924069
+ step_5                   = 0.06707052358
+ step_6                   = 0.06704020781
+ step_7                   = 0.06700837876
+ step_8                   = 0.06697512268
+ step_9                   = 0.06694052335
+ step_10                  = 0.06690465168
+ step_11                  = 0.06686753664
+ r0                       = 42935.30237
+ r0_tc1                   = 0.0004970085205
+ r0_tc2                   = 1.196712754e-06
+ c0                       = 0.1644612148
+ c1                       = 0.001789388358
+ c2                       = -2.394176477e-08
+ c3                       = 4.092798141e-09
+ rb_ratio                 = 3.5
+ rb_ratio_slope           = -5.321545233e-12
+ core_offset              = 4.126503579e-07
+ core_offset_slope        = 2.975431631e-08
+ buffer_offset            = -2.999620539e-05
+ buffer_offset_slope      = -3.389895656e-09
+ buffer_gain              = 1.0625
+ buffer_gain_slope        = 1.395405519e-18
+ switch_beta              = 0.003373366636
+ switch_exponent          = 0.8360626198
+ switch_threshold         = -1.214712453
+ switch_threshold_slope   = -0.0009319595269
+ supply_slope             = -3.925557306e-05
