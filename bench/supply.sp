* supply.sp: mean supply current from a transient
.include cells/quellcurve.spice

* supply and pins
vsup  sup   0 pwl(0 0 20u {vdd})
rsup  sup   VDD 2
vtlo  tlo   0 0
vthi  thi   0 pwl(0 0 20u {vdd})
rt0   tlo   T0 1k
rt1   tlo   T1 1k
rt2   tlo   T2 1k
rt3   thi   T3 1k

xdut  VDD 0 T0 T1 T2 T3 VREF quellcurve
cload VREF 0 10p

.control
save i(vsup) v(VREF)
tran 0.2u 250u
meas tran isup avg i(vsup) from=200u to=250u
let idd_ua = -isup*1e6
print idd_ua
.endc
.end
