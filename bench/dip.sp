* dip.sp: supply dip to 1.5 V and back
.include cells/quellcurve.spice

* supply and pins, the supply starts back up at 180 us
vsup  sup   0 pwl(0 0 20u {vdd} 150u {vdd} 160u 1.5 180u 1.5 190u {vdd})
rsup  sup   VDD 2
vtlo  tlo   0 0
rt0   tlo   T0 1k
rt1   tlo   T1 1k
rt2   tlo   T2 1k
rt3   VDD   T3 1k

xdut  VDD 0 T0 T1 T2 T3 VREF quellcurve
cload VREF 0 10p

.control
save v(VREF)
tran 0.1u 400u
wrdata dip.data v(VREF)
.endc
.end
