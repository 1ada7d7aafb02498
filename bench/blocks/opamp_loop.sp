qc_opamp core loop stability
* ---------------------------------------------------------------------------
* opamp_loop.sp: core loop gain of qc_opamp by Tian injection
* ---------------------------------------------------------------------------
.include ../../build/models/tt.spice
.include ../../cells/qc_opamp.spice
.temp 27
.param vsupply=3.3

* ---------------------------------------------------------------------------
* supply and bias feed
* ---------------------------------------------------------------------------
vdd     VDD   0     {vsupply}
vamp    VDD   VDDA  0
iref    PREF  0     1u
xpref   PREF  PREF  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpbias  IBX   PREF  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
vib     IBX   IB    0

* ---------------------------------------------------------------------------
* amplifier and loop break
* ---------------------------------------------------------------------------
xamp    VDDA  0  VB  A1  OUT  IB  qc_opamp
vinj    PGX   OUT   dc 0 ac 0
iinj    0     OUT   dc 0 ac 0
rwire   PGX   PG    500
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
* operating point
save v(VDD) v(OUT) v(PGX) v(VB) v(A1) v(xamp.TAIL) i(vinj) i(vamp) i(vib)
op
let vos_mv = 1000*(v(VB) - v(A1))
let vdd_minus_pg = v(VDD) - v(OUT)
let iamp_ua = 1e6*(i(vamp) + i(vib))
echo "vb = $&v(VB)"
echo "a1 = $&v(A1)"
echo "vdd_minus_pg = $&vdd_minus_pg"
echo "vin_diff_mv = $&vos_mv"
echo "tail = $&v(xamp.TAIL)"
echo "iamp_ua = $&iamp_ua"

* voltage run, then current run
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 1 1e9
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1 1e9

* Tian combination. Tv is the voltage return ratio from the first run and Ti
* the driver-side over load-side current from the second, which keeps the
* loading of OUT by the 4.5 pF bus in the result.
let tv = -ac1.v(OUT)/ac1.v(PGX)
let ti = (1 + i(vinj))/(-i(vinj))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let adb = db(ac1.v(OUT)/(ac1.v(VB) - ac1.v(A1)))
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
meas ac f180 when tph=-180
meas ac t180 find tdb when tph=-180
let pm = 180 + phu
let t0 = tdb[0]
let a0 = adb[0]
echo "loop_dc_db = $&t0"
echo "adc_db = $&a0"
echo "ugf_hz = $&ugf"
echo "pm_deg = $&pm"
let gain_margin = -t180
echo "gm_db = $&gain_margin"
.endc
.end
