* loop_buffer.sp: buffer loop gain by Tian's method, with a DC load
* The whole circuit runs, with the buffer's amplifier and divider wired as in
* the qc_buffer cell and the probe placed between OUT and the divider top.
* iload is drawn out of VREF when positive and pushed into it when negative.
.include cells/quellcurve.spice
.param cload = 10p
.param iload = 0

* supply and pins
vsup  sup   0 {vdd}
rsup  sup   VDD 2
vtlo  tlo   0 0
rt0   tlo   T0 1k
rt1   tlo   T1 1k
rt2   tlo   T2 1k
rt3   VDD   T3 1k

* top cell wiring, the buffer opened
xstartup VDD 0 PG A1 IBO IBB IBC qc_startup
xopamp   VDD 0 VB A1 PG IBO qc_opamp
xmirrors VDD 0 PG A0 A1 VB B0 B1 REF S0 RA RB BA BB qc_mirrors
xarray   0 A0 A1 B0 B1 VB REF S0 S1 S2 S3 S4 RA RB BA BB CF CX CE CR CB qc_array
xcurv    VDD 0 IBC S0 REF CF CX CE CR CB FG FG XG XG qc_curvature
xtrim    VDD 0 T0 T1 T2 T3 S0 S1 S2 S3 S4 qc_trim
xfilt    REF INF 0 qc_buffer_filter
xamp     VDD 0 INF FB VREF IBB qc_buffer_amp
xdiv     TOP FB 0 qc_buffer_divider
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

* filter and divider wire loads, as in qc_buffer
cfb    FB  0 20f
cinf   INF 0 20f

* load
cl    VREF  0    {cload}
il    VREF  0    dc {iload}

* probe
vinj VREF TOP dc 0 ac 1
iinj 0 VREF dc 0 ac 0

.control
set num_threads=1
save v(VREF) i(vinj)
ac dec 20 10 100meg
let v1 = v(VREF)
let i1 = i(vinj)
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 10 100meg
let v2 = v(VREF)
let i2 = i(vinj)
let loop = -1 / (1 - 1 / (2 * (ac1.i1 * v2 - ac1.v1 * i2) + ac1.v1 + i2))
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop.data loop_re loop_im
.endc
.end
