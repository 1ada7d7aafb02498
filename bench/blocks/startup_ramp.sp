qc_startup ramp start-up testbench
* ---------------------------------------------------------------------------
* startup_ramp.sp: bias and core start-up from a supply ramp
* ---------------------------------------------------------------------------
.include ../../build/models/tt.spice
.include ../../cells/qc_startup.spice
.temp 27
.param vsupply = 3.3

* ===========================================================================
* Supply and block
* ===========================================================================
vsup  sup 0   pwl(0 0 20u {vsupply})
vcell sup vdd 0
xsu   vdd 0   pgc a1s ibo ibb qc_startup
vlift a1s a1  0
vinj  pg  pgc 0

* amplifier bias inputs
vibo  ibo io  0
vibb  ibb ib  0
xlo   io  io  0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb   ib  ib  0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ===========================================================================
* Core emulation on PG
* ===========================================================================
* bus capacitance sits mostly on the PMOS gates, so it is tied to the supply
cpg   pg  sup 3.5p
rpull sup pg  2meg

* seven idle current sources
xls1 0 pg sup sup sky130_fd_pr__pfet_g5v0d10v5 w=16 l=18 ad=4.64 as=4.64 pd=32.58 ps=32.58
xls2 0 pg sup sup sky130_fd_pr__pfet_g5v0d10v5 w=16 l=18 ad=4.64 as=4.64 pd=32.58 ps=32.58
xls3 0 pg sup sup sky130_fd_pr__pfet_g5v0d10v5 w=16 l=18 ad=4.64 as=4.64 pd=32.58 ps=32.58
xls4 0 pg sup sup sky130_fd_pr__pfet_g5v0d10v5 w=16 l=18 ad=4.64 as=4.64 pd=32.58 ps=32.58
xls5 0 pg sup sup sky130_fd_pr__pfet_g5v0d10v5 w=16 l=18 ad=4.64 as=4.64 pd=32.58 ps=32.58
xls6 0 pg sup sup sky130_fd_pr__pfet_g5v0d10v5 w=16 l=18 ad=4.64 as=4.64 pd=32.58 ps=32.58
xls7 0 pg sup sup sky130_fd_pr__pfet_g5v0d10v5 w=16 l=18 ad=4.64 as=4.64 pd=32.58 ps=32.58

* stack A, two units a level
vsa   a1t a1  0
xpa   a1t pg  sup sup sky130_fd_pr__pfet_g5v0d10v5 w=16 l=18 ad=4.64 as=4.64 pd=32.58 ps=32.58
xqa200 a0 a0 a1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqa201 a0 a0 a1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqa100 0 0 a0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqa101 0 0 a0 sky130_fd_pr__pnp_05v5_W3p40L3p40

* stack B, sixteen units a level under R0
xpb   vb  pg  sup sup sky130_fd_pr__pfet_g5v0d10v5 w=16 l=18 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr0   vb  b1  0   sky130_fd_pr__res_high_po w=1.41 l=186
xqb200 b0 b0 b1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb201 b0 b0 b1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb202 b0 b0 b1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb203 b0 b0 b1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb204 b0 b0 b1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb205 b0 b0 b1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb206 b0 b0 b1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb207 b0 b0 b1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb208 b0 b0 b1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb209 b0 b0 b1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb210 b0 b0 b1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb211 b0 b0 b1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb212 b0 b0 b1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb213 b0 b0 b1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb214 b0 b0 b1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb215 b0 b0 b1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb100 0 0 b0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb101 0 0 b0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb102 0 0 b0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb103 0 0 b0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb104 0 0 b0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb105 0 0 b0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb106 0 0 b0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb107 0 0 b0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb108 0 0 b0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb109 0 0 b0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb110 0 0 b0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb111 0 0 b0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb112 0 0 b0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb113 0 0 b0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb114 0 0 b0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb115 0 0 b0 sky130_fd_pr__pnp_05v5_W3p40L3p40

* The op-amp is a transconductor whose drive follows its own bias (IBO).
* It is gated by the stack A current rather than by its input voltage,
* because picoampere leakage puts the cold stacks inside the common-mode
* range and would start the core without the start-up.
bopa  pg  0   i = 10*i(vibo)*tanh((v(a1)-v(vb))/0.3)*(0.5+0.5*tanh((i(vsa)-250n)/50n))

* ===========================================================================
* Run and figures
* ===========================================================================
.control
save i(vcell) i(vinj) i(vibo) i(vibb) v(pg) v(sup) v(a1) v(vb) v(xsu.cmp) v(xsu.en) v(xsu.ss)
tran 20n 150u 0 100n
meas tran inj_peak  max i(vinj) from=0 to=150u
meas tran t_release when v(xsu.cmp)=v(xsu.en) cross=last
meas tran inj_late  avg i(vinj) from=130u to=150u
meas tran ibo_late  avg i(vibo) from=130u to=150u
meas tran ibb_late  avg i(vibb) from=130u to=150u
meas tran vdd_late  avg v(sup) from=130u to=150u
meas tran pg_late   avg v(pg) from=130u to=150u
meas tran cell_late avg i(vcell) from=130u to=150u
meas tran ia1_late  avg v(a1) from=130u to=150u
let inj_na = inj_late*1e9
let release_us = t_release*1e6
let peak_ua = inj_peak*1e6
let ibo_ua = ibo_late*1e6
let ibb_ua = ibb_late*1e6
let cell_ua = (cell_late - ibo_late - ibb_late)*1e6
let vsg_pg = vdd_late - pg_late
echo "inj_na = $&inj_na"
echo "release_us = $&release_us"
echo "peak_ua = $&peak_ua"
echo "ibo_ua = $&ibo_ua"
echo "ibb_ua = $&ibb_ua"
echo "cell_ua = $&cell_ua"
echo "vsg_pg = $&vsg_pg"
echo "va1 = $&ia1_late"
wrdata startup_ramp.out v(pg) v(sup) i(vinj) v(xsu.cmp) v(xsu.en) v(xsu.ss) i(vibo)
.endc
.end
