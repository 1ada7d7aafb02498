* startup_pg.sp: supply ramp with PG held at 0 V or at VDD for 30 us
.include cells/quellcurve.spice
.param pg_hold = 0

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

* PG forced through 1 kOhm until the switch opens at 30 us
vhold hold 0 pwl(0 0 20u {pg_hold * vdd})
rhold hold held 1k
vopen open 0 pwl(0 1 30u 1 30.01u 0)
shold held xdut.PG open 0 holdswitch
.model holdswitch sw vt=0.5 vh=0 ron=1 roff=1e12

.control
save v(VREF)
tran 0.1u 300u
wrdata startup.data v(VREF)
.endc
.end
