* quellcurve_ss_n40C_3v00.spice: model parameters at ss_n40C_3v00, fitted by scripts/model_bench.py in `signoff sim signoff/quellcurve.toml model --corner tt_027C_3v30,ss_n40C_3v00,ff_125C_5v50,sf_n40C_3v00 at commit 4c6c6b1` (make model)
.model quellcurve_model quellcurve
+ tnom                     = 27
+ vdd_nominal              = 3.3
+ vg                       = 1.108771982
+ vbe0                     = 0.6890416153
+ eta                      = 4.78983005
+ e0                       = 0.009284408563
+ e1                       = 3.020062187e-05
+ e2                       = -2.467147125e-08
+ e3                       = 3.711157589e-10
+ k0                       = 1.000011609
+ k1                       = -2.046434085e-07
+ fixed_0                  = 3.696808345
+ fixed_1                  = 3.696802154
+ fixed_2                  = 3.696795404
+ fixed_3                  = 3.696788134
+ fixed_4                  = 3.696780351
+ fixed_5                  = 3.696772081
+ fixed_6                  = 3.696763358
+ fixed_7                  = 3.696754198
+ fixed_8                  = 3.696744625
+ fixed_9                  = 3.696734668
+ fixed_10                 = 3.696724354
+ fixed_11                 = 3.696713707
+ step_0                   = 0.0671536661
+ step_1                   = 0.06713236953
+ step_2                   = 0.06710918271
+ step_3                   = 0.06708417745
+ step_4                   = 0.06705742905
+ step_5                   = 0.06702901681
+ step_6                   = 0.06699902308
+ step_7                   = 0.06696753211
+ step_8                   = 0.06693462917
+ step_9                   = 0.0669003965
+ step_10                  = 0.0668649022
+ step_11                  = 0.06682816854
+ r0                       = 48490.49419
+ r0_tc1                   = 0.0004971217434
+ r0_tc2                   = 1.196985356e-06
+ c0                       = 0.1635378452
+ c1                       = 0.001797355571
+ c2                       = -9.013086957e-08
+ c3                       = 4.252236061e-09
+ rb_ratio                 = 3.5
+ rb_ratio_slope           = -5.801101091e-12
+ core_offset              = 1.375341143e-06
+ core_offset_slope        = 4.093625311e-08
+ buffer_offset            = -3.925073711e-05
+ buffer_offset_slope      = -7.636567915e-09
+ buffer_gain              = 1.0625
+ buffer_gain_slope        = 1.395405519e-18
+ switch_beta              = 0.00356874608
+ switch_exponent          = 0.938455067
+ switch_threshold         = -0.4980551301
+ switch_threshold_slope   = -0.002349488635
+ supply_slope             = -1.459753742e-05
