* dvbe.sp: compensated core 2dVBE against 2 VT ln 8 over temperature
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

.control
save v(xdut.A1) v(xdut.B1) v(VREF)
dc temp -40 125 5
let index = vector(length(v(xdut.A1)))
let kelvin = 233.15 + 5 * index
let ideal = 2 * 1.380649e-23 * kelvin / 1.602176634e-19 * ln(8)
let deviation = abs((v(xdut.A1) - v(xdut.B1)) / ideal - 1) * 100
let error_pct = vecmax(deviation)
let vref_low = vecmin(v(VREF))
print error_pct vref_low
.endc
.end
