* startup.sp: VREF settling from a 20 us supply ramp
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

* start-up injection, the drain current of the device that pulls PG down
.control
save v(VREF) @m.xdut.xstartup.xmj.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 0.1u 300u
wrdata startup.data v(VREF)
meas tran injection avg @m.xdut.xstartup.xmj.msky130_fd_pr__nfet_g5v0d10v5[id] from=250u to=300u
let injection_na = abs(injection) * 1e9
print injection_na
.endc
.end
