* function.sp: whole circuit from a supply ramp, code 1000 then 1100
.include cells/quellcurve.spice

* supply and pins
vsup  sup   0 pwl(0 0 20u {vdd})
rsup  sup   VDD 2
vtlo  tlo   0 0
vthi  thi   0 pwl(0 0 20u {vdd})
vt2   t2    0 pwl(0 0 200u 0 200.01u {vdd})
rt0   tlo   T0 1k
rt1   tlo   T1 1k
rt2   t2    T2 1k
rt3   thi   T3 1k

xdut  VDD 0 T0 T1 T2 T3 VREF quellcurve
cload VREF 0 10p

.control
save v(VREF)
tran 0.2u 400u
meas tran vref_v avg v(VREF) from=180u to=200u
meas tran vref_1100 avg v(VREF) from=380u to=400u
let step_mv = (vref_1100 - vref_v) * 1e3
print step_mv
.endc
.end
