* load.sp: VREF against a DC load from 10 uA drawn to 10 uA pushed in
.include cells/quellcurve.spice

* supply and pins, code 1000
vsup  sup   0 {vdd}
rsup  sup   VDD 2
vtlo  tlo   0 0
rt0   tlo   T0 1k
rt1   tlo   T1 1k
rt2   tlo   T2 1k
rt3   VDD   T3 1k

xdut  VDD 0 T0 T1 T2 T3 VREF quellcurve
cload VREF 0 10p

* load current, drawn out of VREF when positive
iload VREF  0 0

* run temperature for the state check
btemp celsius 0 v=temper

* wanted state for the operating point
.nodeset v(xdut.PG)={vdd - 1.4}

.control
set num_threads=1
save v(VREF) v(xdut.A1) v(xdut.B1) v(celsius)

* Both sweeps start from the unloaded operating point
dc iload 0 10u 0.5u
let dvbe = v(xdut.A1) - v(xdut.B1)
let celsius = v(celsius)
wrdata load_drawn.data v(VREF) dvbe celsius
dc iload 0 -10u -0.5u
let dvbe = v(xdut.A1) - v(xdut.B1)
let celsius = v(celsius)
wrdata load_pushed.data v(VREF) dvbe celsius
.endc
.end
