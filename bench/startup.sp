* startup.sp: VREF settling from a 20 us supply ramp
.include cells/quellcurve.spice

* supply and pins
* The DC values are the final supply, for the operating point after the ramp.
vsup  sup   0 dc {vdd} pwl(0 0 20u {vdd})
rsup  sup   VDD 2
vtlo  tlo   0 0
vthi  thi   0 dc {vdd} pwl(0 0 20u {vdd})
rt0   tlo   T0 1k
rt1   tlo   T1 1k
rt2   tlo   T2 1k
rt3   thi   T3 1k

* top cell wiring with probes at the start-up's ports
xstartup VDD 0 PGS A1S IBOS IBB IBC qc_startup
xopamp   VDD 0 VB A1 PG IBO qc_opamp
xmirrors VDD 0 PG A0 A1 VB B0 B1 REF S0 RA RB BA BB qc_mirrors
xarray   0 A0 A1 B0 B1 VB REF S0 S1 S2 S3 S4 RA RB BA BB CF CX CE CR CB qc_array
xcurv    VDD 0 IBC S0 REF CF CX CE CR CB FG FG XG XG qc_curvature
xtrim    VDD 0 T0 T1 T2 T3 S0 S1 S2 S3 S4 qc_trim
xbuffer  VDD 0 REF VREF IBB qc_buffer
cw_pg  PG  0 100f
cw_a1  A1  0 60f
cw_vb  VB  0 60f
cw_ref REF 0 60f
cw_ibo IBO 0 30f
cw_ibb IBB 0 30f
cw_s0  S0  0 30f
cw_s1  S1  0 30f
cw_s2  S2  0 30f
cw_s3  S3  0 30f
cw_s4  S4  0 30f
cw_ra  RA  0 20f
cw_rb  RB  0 20f
cw_ba  BA  0 20f
cw_bb  BB  0 20f
cw_ibc IBC 0 30f
cw_cf  CF  0 20f
cw_cx  CX  0 20f
cw_ce  CE  0 20f
cw_cr  CR  0 20f
cw_cb  CB  0 20f
cload VREF 0 10p

* probes
vpg   PGS  PG  0
va1   A1S  A1  0
vibo  IBOS IBO 0

* run temperature for the record
btemp celsius 0 v=temper

* wanted state for the operating point
.nodeset v(PG)={vdd - 1.4}

.control
save v(VREF) v(A1) v(B1) v(celsius) i(vpg) i(va1) i(vibo)
save @m.xcurv.xnas.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xcurv.xnas.msky130_fd_pr__nfet_g5v0d10v5[ibd] @m.xcurv.xnas.msky130_fd_pr__nfet_g5v0d10v5[vds]
tran 0.1u 300u
wrdata startup.data v(VREF)

* start-up residuals and amplifier bias, settled
meas tran residual_pg avg i(vpg) from=250u to=300u
meas tran residual_a1 avg i(va1) from=250u to=300u
meas tran residual_bias avg i(vibo) from=280u to=300u
let injection_pg_na = abs(residual_pg) * 1e9
let injection_a1_na = abs(residual_a1) * 1e9
let bias_ua = residual_bias * 1e6

* start aid of the correction, settled
* The aid's switch has no port, so its channel and drain junction currents
* are read from the device. The channel current is reported in the
* direction of conduction, so it takes the sign of vds.
let aid_o2 = @m.xcurv.xnas.msky130_fd_pr__nfet_g5v0d10v5[ibd] - (2 * (@m.xcurv.xnas.msky130_fd_pr__nfet_g5v0d10v5[vds] gt 0) - 1) * @m.xcurv.xnas.msky130_fd_pr__nfet_g5v0d10v5[id]
meas tran residual_o2 avg aid_o2 from=250u to=300u
let injection_o2_pa = abs(residual_o2) * 1e12
print injection_pg_na injection_a1_na injection_o2_pa bias_ua

* operating point at the final supply
op
let op_vref = v(VREF)
let op_dvbe = v(A1) - v(B1)
let op_celsius = v(celsius)
set wr_vecnames
set wr_singlescale
wrdata operating.data op_vref op_dvbe op_celsius
.endc
.end
