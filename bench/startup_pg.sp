* startup_pg.sp: supply ramp with PG held at 0 V or at VDD for 30 us
.include cells/quellcurve.spice
.param pg_hold = 0

* supply and pins
* The DC values are the final supply with PG released, for the operating point.
vsup  sup   0 dc {vdd} pwl(0 0 20u {vdd})
rsup  sup   VDD 2
vtlo  tlo   0 0
vthi  thi   0 dc {vdd} pwl(0 0 20u {vdd})
rt0   tlo   T0 1k
rt1   tlo   T1 1k
rt2   tlo   T2 1k
rt3   thi   T3 1k

xdut  VDD 0 T0 T1 T2 T3 VREF quellcurve
cload VREF 0 10p

* PG forced through 1 kOhm until the switch opens at 30 us
vhold hold 0 dc 0 pwl(0 0 20u {pg_hold * vdd})
rhold hold held 1k
vopen open 0 dc 0 pwl(0 1 30u 1 30.01u 0)
shold held xdut.PG open 0 holdswitch
.model holdswitch sw vt=0.5 vh=0 ron=1 roff=1e12

* run temperature for the record
btemp celsius 0 v=temper

* wanted state for the operating point
.nodeset v(xdut.PG)={vdd - 1.4}

.control
save v(VREF) v(xdut.A1) v(xdut.B1) v(celsius)
tran 0.1u 300u
wrdata startup.data v(VREF)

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
