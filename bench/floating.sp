* floating.sp: a floating TRIM2 pin against TRIM2 driven low
.include cells/quellcurve.spice

* supply and pins, code 1000 on both parts
vsup  sup   0 pwl(0 0 20u {vdd})
rsup  sup   VDD 2
vtlo  tlo   0 0
vthi  thi   0 pwl(0 0 20u {vdd})

rt0   tlo   T0 1k
rt1   tlo   T1 1k
rt3   thi   T3 1k
xfloat VDD 0 T0 T1 FLOAT T3 VREF_F quellcurve
cfloat VREF_F 0 10p

rd0   tlo   D0 1k
rd1   tlo   D1 1k
rd2   tlo   D2 1k
rd3   thi   D3 1k
xdriven VDD 0 D0 D1 D2 D3 VREF_D quellcurve
cdriven VREF_D 0 10p

.control
save v(VREF_F) v(VREF_D) v(FLOAT)
tran 0.2u 250u
meas tran vref_float avg v(VREF_F) from=230u to=250u
meas tran vref_driven avg v(VREF_D) from=230u to=250u
meas tran pin_v avg v(FLOAT) from=230u to=250u
let error_mv = abs(vref_float - vref_driven) * 1e3
print error_mv
.endc
.end
