qc_opamp core loop power-up transient
* ---------------------------------------------------------------------------
* opamp_tran.sp: simplified core settling from a supply ramp
* ---------------------------------------------------------------------------
.include ../../build/models/tt.spice
.include ../../cells/qc_opamp.spice
.temp 27
.param vsupply=3.3

* ---------------------------------------------------------------------------
* supply ramp and bias resistor
* ---------------------------------------------------------------------------
vdd     VDD   0     pwl(0 0 20u {vsupply})
vamp    VDD   VDDA  0
* 2.44 MOhm gives 1 uA into the IB diode at 3.3 V, so IB scales with the supply
rib     VDD   IBX   2.44Meg
vib     IBX   IB    0

* ---------------------------------------------------------------------------
* amplifier and pg bus
* ---------------------------------------------------------------------------
xamp    VDDA  0  VB  A1  PG  IB  qc_opamp
cwire   PG    0     50f

* ---------------------------------------------------------------------------
* simplified core
* ---------------------------------------------------------------------------
xpa0    A0  PG  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=18 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpa1    A1  PG  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=18 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpb0    B0  PG  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=18 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpb1    VB  PG  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=18 ad=4.64 as=4.64 pd=32.58 ps=32.58

* other pg loads
xpl1    0   PG  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=18 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpl2    0   PG  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=18 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpl3    0   PG  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=18 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpl4    0   PG  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=18 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpl5    0   PG  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=18 ad=4.64 as=4.64 pd=32.58 ps=32.58

* R0, 43 kOhm
xr0     VB  B1  0  sky130_fd_pr__res_high_po w=1.41 l=185.5

* stack A, two units per level
xqa1a   0  A0  A1  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqa1b   0  A0  A1  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqa0a   0  0   A0  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqa0b   0  0   A0  sky130_fd_pr__pnp_05v5_W3p40L3p40

* stack B, sixteen units per level
xqb1a   0  B0  B1  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1b   0  B0  B1  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1c   0  B0  B1  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1d   0  B0  B1  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1e   0  B0  B1  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1f   0  B0  B1  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1g   0  B0  B1  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1h   0  B0  B1  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1i   0  B0  B1  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1j   0  B0  B1  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1k   0  B0  B1  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1l   0  B0  B1  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1m   0  B0  B1  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1n   0  B0  B1  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1o   0  B0  B1  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1p   0  B0  B1  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0a   0  0   B0  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0b   0  0   B0  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0c   0  0   B0  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0d   0  0   B0  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0e   0  0   B0  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0f   0  0   B0  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0g   0  0   B0  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0h   0  0   B0  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0i   0  0   B0  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0j   0  0   B0  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0k   0  0   B0  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0l   0  0   B0  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0m   0  0   B0  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0n   0  0   B0  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0o   0  0   B0  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0p   0  0   B0  sky130_fd_pr__pnp_05v5_W3p40L3p40

* ---------------------------------------------------------------------------
* analysis
* ---------------------------------------------------------------------------
.control
* ramp and settle
save v(VDD) v(PG) v(VB) v(A1) i(vamp) i(vib)
tran 50n 200u 0 200n uic
let vin_err = abs(v(VB) - v(A1))
let headroom = v(VDD) - v(PG)
meas tran settle_s when vin_err=1m cross=last
meas tran pg_drop_max max headroom from=0 to=200u
meas tran vb_end find v(VB) at=200u
meas tran vin_end find vin_err at=200u
meas tran vdd_minus_pg_end find headroom at=200u
meas tran iamp_end find i(vamp) at=200u
meas tran ib_end find i(vib) at=200u
let vin_end_uv = 1e6*vin_end
let iamp_ua = 1e6*(iamp_end + ib_end)
echo "settle_s = $&settle_s"
echo "vdd_minus_pg_max = $&pg_drop_max"
echo "vdd_minus_pg_end = $&vdd_minus_pg_end"
echo "vb_end = $&vb_end"
echo "vin_end_uv = $&vin_end_uv"
echo "iamp_ua = $&iamp_ua"
.endc
.end
