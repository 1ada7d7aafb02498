* ladder.sp: VREF at each of the 16 trim codes, 40 us a code
.include cells/quellcurve.spice

* supply
vsup  sup   0 pwl(0 0 20u {vdd})
rsup  sup   VDD 2

* Binary count from 200 us, TRIM0 the fastest bit, with 10 ns edges
vt0   t0    0 pulse(0 {vdd} 240u 10n 10n 39.99u 80u)
vt1   t1    0 pulse(0 {vdd} 280u 10n 10n 79.99u 160u)
vt2   t2    0 pulse(0 {vdd} 360u 10n 10n 159.99u 320u)
vt3   t3    0 pulse(0 {vdd} 520u 10n 10n 319.99u 640u)
rt0   t0    T0 1k
rt1   t1    T1 1k
rt2   t2    T2 1k
rt3   t3    T3 1k

xdut  VDD 0 T0 T1 T2 T3 VREF quellcurve
cload VREF 0 10p

.control
save v(VREF)
tran 0.2u 840u
let levels = vector(16)
let code = 0
while code < 16
  let start = 230e-6 + 40e-6 * code
  let stop = start + 10e-6
  meas tran level avg v(VREF) from=$&start to=$&stop
  let levels[code] = level
  let code = code + 1
end
let steps = levels[1,15] - levels[0,14]
let step_min_mv = vecmin(steps) * 1e3
let step_max_mv = vecmax(steps) * 1e3
let centre = (levels[7] + levels[8]) / 2
let below_mv = (centre - levels[0]) * 1e3
let above_mv = (levels[15] - centre) * 1e3
print levels
print step_min_mv step_max_mv below_mv above_mv
.endc
.end
