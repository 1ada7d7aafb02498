* line_step.sp: VREF for a 0.5 V supply step up and back
.include cells/quellcurve.spice

* supply and pins
* The supply steps from {vdd} to 0.5 V above it and back, from 5.0 V at the
* most so that it stays within 5.5 V. make datasheet runs the bench at vdd =
* 3.0 at every corner, so the corner sets process and temperature. The DC
* value is the final supply, for the operating point after the run.
* qc.post line_step reads the edges at 150 and 300 us from the supply record.
.param low = {min(vdd, 5.0)}
vsup  sup   0 dc {low} pwl(0 0 20u {low} 150u {low} 151u {low + 0.5} 300u {low + 0.5} 301u {low})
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
.nodeset v(xdut.PG)={low - 1.4}

.control
set num_threads=1
save v(VREF) v(VDD) v(xdut.A1) v(xdut.B1) v(celsius)

* The peaks moved by under 0.3 mV between a 0.1 and a 0.02 us step at ss, -40 C
* at commit 03ceb98
tran 0.05u 450u 0 0.05u
wrdata line_step.data v(VREF) v(VDD)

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
