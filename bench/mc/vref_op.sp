* vref_op.sp: VREF at code 1000 from the operating point
* ---------------------------------------------------------------------------
* vref_op.sp: VREF at code 1000 from the operating point
* ---------------------------------------------------------------------------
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

* The operating point must be the wanted state, so 2dVBE is printed beside
* VREF and a dead core voids the sample by its failed measure.
.control
save v(VREF) v(xdut.A1) v(xdut.B1) v(xdut.VB) v(xdut.REF) v(xdut.S0)
op
let dvbe = v(xdut.A1) - v(xdut.B1)
if dvbe < 0.08
  echo "Error: the core did not start, 2dVBE is $&dvbe V"
else
  let vref = v(VREF)
  echo "vref_v = $&vref"
  let gain = (v(xdut.REF) - v(xdut.S0))/(v(xdut.VB) - v(xdut.B1))
  let r1_drop = v(xdut.REF) - v(xdut.S0)
  echo "dvbe_v = $&dvbe"
  echo "r1_r0 = $&gain"
  echo "r1_drop_v = $&r1_drop"
end
.endc
.end
