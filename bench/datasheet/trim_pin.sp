* trim_pin.sp: TRIM2 swept from 0 V to VDD through 1 kOhm, code 1000 to 1010
.include cells/quellcurve.spice

* supply and pins
vsup  sup   0 {vdd}
rsup  sup   VDD 2
vtlo  tlo   0 0
rt0   tlo   T0 1k
rt1   tlo   T1 1k
rt3   VDD   T3 1k

* swept pin
vpin  pin   0 0
rt2   pin   pinr 1k
vipin pinr  T2 0

xdut  VDD 0 T0 T1 T2 T3 VREF quellcurve
cload VREF 0 10p

* run temperature for the state check
btemp celsius 0 v=temper

* wanted state for the operating point
.nodeset v(xdut.PG)={vdd - 1.4}

.control
set num_threads=1
save v(sup) v(VREF) v(T2) i(vsup) i(vipin) v(xdut.A1) v(xdut.B1) v(celsius)

* A DC sweep is the slow limit of a released pin drifting across mid-rail.
* Its end is read from the supply source, since a .param can't be.
op
let top = v(sup)
let step = top / 100
dc vpin 0 $&top $&step
let idd = -i(vsup)
let ipin = i(vipin)
let dvbe = v(xdut.A1) - v(xdut.B1)
let celsius = v(celsius)
wrdata trim_pin.data v(VREF) v(T2) idd ipin dvbe celsius
.endc
.end
