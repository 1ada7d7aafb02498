* psrr.sp: supply rejection at 1 kHz and 100 kHz
.include cells/quellcurve.spice

* supply and pins
vsup  sup   0 dc {vdd} ac 1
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
ac dec 20 10 10meg
wrdata psrr.data vdb(VREF)
meas ac gain_100k_db find vdb(VREF) at=100k
meas ac gain_1k_db find vdb(VREF) at=1k
meas ac gain_dc_db find vdb(VREF) at=10
let psrr_100k_db = -gain_100k_db
let psrr_1k_db = -gain_1k_db
print psrr_100k_db psrr_1k_db
.endc
.end
