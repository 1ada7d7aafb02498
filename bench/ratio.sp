* ratio.sp: R0 current against R1 current over temperature
.include cells/quellcurve.spice

* supply and pins
vsup  sup   0 {vdd}
rsup  sup   VDD 2
vtlo  tlo   0 0
rt0   tlo   T0 1k
rt1   tlo   T1 1k
rt2   tlo   T2 1k
rt3   VDD   T3 1k

* top cell wiring with probes at the ends of R0 and R1 and at the correction's output
xstartup VDD 0 PG A1 IBO IBB IBC qc_startup
xopamp   VDD 0 VB A1 PG IBO qc_opamp
xmirrors VDD 0 PG A0 A1 VB B0 B1 REF S0 RA RB BA BB qc_mirrors
xarray   0 A0 A1 B0 B1 VBP REFP S0 S1 S2 S3 S4 RA RB BA BB CF CX CE CR CB qc_array
xcurv    VDD 0 IBC S0 REFC CF CX CE CR CB FG FG XG XG qc_curvature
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
* VB and REF reach nothing in qc_array but R0 and R1. REF also takes the
* correction current, which is no base current and is taken out again.
vvb   VB  VBP  0
vref  REF REFP 0
vcor  REF REFC 0

.nodeset v(PG)={vdd - 1.4}

.control
set num_threads=1
save i(vvb) i(vref) i(vcor) v(A1) v(B1)
dc temp -40 125 5

* wanted state at every point
let index = vector(length(v(A1)))
let kelvin = 233.15 + 5 * index
let ideal = 2 * 1.380649e-23 * kelvin / 1.602176634e-19 * ln(8)
let state = vecmax(abs((v(A1) - v(B1)) / ideal - 1))
if state > 0.03
  echo "Error: 2dVBE is more than 3 % off 2 VT ln 8 in the sweep, so the core is not in its wanted state"
else
  let share = (i(vref) + i(vcor)) / i(vvb)
  let ratio_error_pct = vecmax(abs(share - 1)) * 100
  let correction_pct = vecmax(-i(vcor) / i(vvb)) * 100
  print ratio_error_pct correction_pct
end
.endc
.end
