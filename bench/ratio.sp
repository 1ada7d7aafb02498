* ratio.sp: R0 current against R1 current over temperature
.include cells/quellcurve.spice

* supply and pins
vsup  sup   0 {vdd}
rsup  sup   VDD 2
vtlo  tlo   0 0
rt0   tlo   T0 1k
rt1   tlo   T1 1k
rt2   tlo   T2 1k
rt3   VDD   T3 1k

xdut  VDD 0 T0 T1 T2 T3 VREF quellcurve
cload VREF 0 10p

* Voltages across the first unit of R0 and of R1, the ends nearest the
* sources. Both are the same strip, so their ratio is the ratio of the
* currents. Device names are lost in extraction, and the joins are labelled.
.control
save xdut.VB xdut.xarray.r0_1 xdut.REF xdut.xarray.r1_1
dc temp -40 125 5
let share = (v(xdut.VB) - v(xdut.xarray.r0_1)) / (v(xdut.REF) - v(xdut.xarray.r1_1))
let ratio_error_pct = vecmax(abs(share - 1)) * 100
print ratio_error_pct
.endc
.end
