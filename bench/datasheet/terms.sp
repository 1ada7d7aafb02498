* terms.sp: resistor voltages over temperature for the hand bounds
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

* wanted state for the operating point
.nodeset v(xdut.PG)={vdd - 1.4}

.control
set num_threads=1
save v(VREF) v(xdut.xbuffer.FB) v(xdut.A1) v(xdut.VB) v(xdut.B1) v(xdut.REF) v(xdut.S4) v(xdut.S3) v(xdut.S0) v(xdut.CF) v(xdut.CX) v(xdut.CE)
dc temp -40 125 5
wrdata terms.data v(VREF) v(xdut.xbuffer.FB) v(xdut.A1) v(xdut.VB) v(xdut.B1) v(xdut.REF) v(xdut.S4) v(xdut.S3) v(xdut.S0) v(xdut.CF) v(xdut.CX) v(xdut.CE)
.endc
.end
