* line.sp: DC supply rejection from 3.0 to 5.5 V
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

* run temperature for the state check
btemp celsius 0 v=temper

.control
set num_threads=1
save v(VREF) v(xdut.A1) v(xdut.B1) v(celsius)
dc vsup 3.0 5.5 0.05
let dvbe = v(xdut.A1) - v(xdut.B1)
let celsius = v(celsius)
wrdata line.data v(VREF) dvbe celsius
.endc
.end
