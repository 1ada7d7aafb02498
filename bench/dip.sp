* dip.sp: supply dip to 1.5 V and back
.include cells/quellcurve.spice

* supply and pins, the supply starts back up at 180 us
* The DC value is the final supply, for the operating point.
vsup  sup   0 dc {vdd} pwl(0 0 20u {vdd} 150u {vdd} 160u 1.5 180u 1.5 190u {vdd})
rsup  sup   VDD 2
vtlo  tlo   0 0
rt0   tlo   T0 1k
rt1   tlo   T1 1k
rt2   tlo   T2 1k
rt3   VDD   T3 1k

xdut  VDD 0 T0 T1 T2 T3 VREF quellcurve
cload VREF 0 10p

* run temperature for the record
btemp celsius 0 v=temper

* wanted state for the operating point
.nodeset v(xdut.PG)={vdd - 1.4}

.control
save v(VREF) v(xdut.A1) v(xdut.B1) v(celsius)
tran 0.1u 400u
wrdata dip.data v(VREF)

* operating point at the final supply
op
let op_vref = v(VREF)
let op_dvbe = v(xdut.A1) - v(xdut.B1)
let op_celsius = v(celsius)
set wr_vecnames
set wr_singlescale
wrdata operating.data op_vref op_dvbe op_celsius
.endc
.end
