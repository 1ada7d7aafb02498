qc_opamp operating point at a forced input common mode
* ---------------------------------------------------------------------------
* opamp_dc.sp: qc_opamp bias, gain and tail margin
* ---------------------------------------------------------------------------
.include ../../build/models/ss.spice
.include ../../cells/qc_opamp.spice
.temp 125
.param vsupply=3.0
.param vcm=1.0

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
* amplifier with a core-like return path
* ---------------------------------------------------------------------------
* The return path copies the core at DC (0.5 V/V from PG to the input
* difference) and holds OUT at VDD - 1.4 V, so the input difference at the
* settled point is the systematic offset.
xamp    VDDA  0  INP  INM  OUT  IB  qc_opamp
vinm    INM   0     {vcm}
eret    INP   NRET  OUT  PGSET  -0.5
vdiff   NRET  INM   dc 0 ac 1
vpgset  VDD   PGSET 1.4
cpg     OUT   0     4.5p

.control
save v(VDD) v(INP) v(INM) v(OUT) v(xamp.TAIL) v(xamp.N1) i(vamp) i(vib)
+ @m.xamp.xntail1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xamp.xntail1.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xamp.xntail1.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xamp.xninp1.msky130_fd_pr__nfet_g5v0d10v5[gm]
+ @m.xamp.xninp1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xamp.xninp1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
+ @m.xamp.xpmir.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xamp.xpmir.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xamp.xpout1.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xamp.xpout1.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xamp.xnsink1.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xamp.xnsink1.msky130_fd_pr__nfet_g5v0d10v5[id]

* operating point
+ @m.xamp.xnbias.msky130_fd_pr__nfet_g5v0d10v5[id]
op
let vos_uv = 1e6*(v(INP) - v(INM))
let tail = v(xamp.TAIL)
let tail_vdsat = @m.xamp.xntail1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let tail_margin = tail - tail_vdsat
let itail_ratio = 4*@m.xamp.xntail1.msky130_fd_pr__nfet_g5v0d10v5[id]/@m.xamp.xnbias.msky130_fd_pr__nfet_g5v0d10v5[id]
let ipair_ua = 7e6*(@m.xamp.xninp1.msky130_fd_pr__nfet_g5v0d10v5[id])
let pair_vds = v(xamp.N1) - tail
let pair_vdsat = @m.xamp.xninp1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let gmid_tail = @m.xamp.xntail1.msky130_fd_pr__nfet_g5v0d10v5[gm]/@m.xamp.xntail1.msky130_fd_pr__nfet_g5v0d10v5[id]
let gmid_pair = @m.xamp.xninp1.msky130_fd_pr__nfet_g5v0d10v5[gm]/@m.xamp.xninp1.msky130_fd_pr__nfet_g5v0d10v5[id]
let gmid_mirror = @m.xamp.xpmir.msky130_fd_pr__pfet_g5v0d10v5[gm]/@m.xamp.xpmir.msky130_fd_pr__pfet_g5v0d10v5[id]
let gmid_second = @m.xamp.xpout1.msky130_fd_pr__pfet_g5v0d10v5[gm]/@m.xamp.xpout1.msky130_fd_pr__pfet_g5v0d10v5[id]
let gmid_sink = @m.xamp.xnsink1.msky130_fd_pr__nfet_g5v0d10v5[gm]/@m.xamp.xnsink1.msky130_fd_pr__nfet_g5v0d10v5[id]
let gm2_us = 8e6*@m.xamp.xpout1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let iamp_ua = 1e6*(i(vamp) + i(vib))
let vdd_minus_out = v(VDD) - v(OUT)
echo "vdd_minus_out = $&vdd_minus_out"
echo "vos_uv = $&vos_uv"
echo "tail = $&tail"
echo "tail_vdsat = $&tail_vdsat"
echo "tail_margin = $&tail_margin"
echo "itail_ratio = $&itail_ratio"
echo "ipair_ua = $&ipair_ua"
echo "pair_vds = $&pair_vds"
echo "pair_vdsat = $&pair_vdsat"
echo "gmid_tail = $&gmid_tail"
echo "gmid_pair = $&gmid_pair"
echo "gmid_mirror = $&gmid_mirror"
echo "gmid_second = $&gmid_second"
echo "gmid_sink = $&gmid_sink"
echo "gm2_us = $&gm2_us"
echo "iamp_ua = $&iamp_ua"

* open-loop gain from a small-signal run, since two operating points
* a few microvolts apart sit inside the solver tolerance
ac lin 1 1 1
let adc_db = db(v(OUT)/(v(INP) - v(INM)))
echo "adc_db = $&adc_db"

* output swing, input error with OUT at VDD - 2.2 V and VDD - 0.3 V
alter vpgset dc = 2.2
op
let vos_swing_low_uv = 1e6*(v(INP) - v(INM))
let out_low = v(OUT)
echo "out_low = $&out_low"
echo "vos_swing_low_uv = $&vos_swing_low_uv"
alter vpgset dc = 0.3
op
let vos_swing_high_uv = 1e6*(v(INP) - v(INM))
let out_high = v(OUT)
echo "out_high = $&out_high"
echo "vos_swing_high_uv = $&vos_swing_high_uv"
.endc
.end
