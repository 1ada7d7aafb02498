* noise.sp: VREF noise at trim codes 1111 and 1000
.include cells/quellcurve.spice

* KLU refuses .noise ("not (yet) supported"), so the Sparse solver is chosen
* here, and the post script fails unless run.log says that Sparse was used.
.options sparse

* supply and pins, code 1111 first
vsup  sup   0 dc {vdd} ac 1
rsup  sup   VDD 2
rt0   VDD   T0 1k
rt1   VDD   T1 1k
rt2   VDD   T2 1k
rt3   VDD   T3 1k
rl0   T0    0  1e12
rl1   T1    0  1e12
rl2   T2    0  1e12

xdut  VDD 0 T0 T1 T2 T3 VREF quellcurve
cload VREF 0 10p

* run temperature for the record
btemp celsius 0 v=temper

* wanted state for the operating point
.nodeset v(xdut.PG)={vdd - 1.4}

* The kit's model gives a fully-on nfet_g5v0d10v5 negative thermal noise, and
* code 1000 closes three trim switches in R1's path. Code 1111 opens them all,
* adds seven 2.8 kOhm steps to R1 and raises the PTAT gain, so its figure
* bounds code 1000 from above. op_lower_steps shows that the closed switches
* hold well under one step. Both codes write every device's signed share of
* the integrated noise (sqrnoise, V^2), from which qc.post noise takes the
* negative share and the poly resistors' share.

.control
set num_threads=1
set sqrnoise

* code 1111, every switch open
op
let op_vref = v(VREF)
let op_dvbe = v(xdut.A1) - v(xdut.B1)
let op_celsius = v(celsius)
let op_lower_steps = 8 * (v(xdut.S3) - v(xdut.S0)) / (v(xdut.S4) - v(xdut.S3))
set wr_vecnames
set wr_singlescale
wrdata operating_1111.data op_vref op_dvbe op_celsius op_lower_steps
noise v(VREF) vsup dec 20 0.1 100k 1
setplot noise2
wrdata totals_1111.data all
unset wr_vecnames
unset wr_singlescale
setplot noise1
wrdata noise_1111.data onoise_spectrum
destroy all

* code 1000, TRIM0 to TRIM2 pulled low through 1 kOhm
alter rt0 = 1e12
alter rt1 = 1e12
alter rt2 = 1e12
alter rl0 = 1e3
alter rl1 = 1e3
alter rl2 = 1e3
op
let op_vref = v(VREF)
let op_dvbe = v(xdut.A1) - v(xdut.B1)
let op_celsius = v(celsius)
let op_lower_steps = 8 * (v(xdut.S3) - v(xdut.S0)) / (v(xdut.S4) - v(xdut.S3))
set wr_vecnames
set wr_singlescale
wrdata operating_1000.data op_vref op_dvbe op_celsius op_lower_steps
noise v(VREF) vsup dec 20 0.1 100k 1
setplot noise2
wrdata totals_1000.data all
unset wr_vecnames
unset wr_singlescale
setplot noise1
wrdata noise_1000.data onoise_spectrum
.endc
.end
