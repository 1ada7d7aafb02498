* qc_buffer DC operating point, offset, gain, line and tail headroom

* ---------------------------------------------------------------------------
* buffer_dc.sp: qc_buffer operating point and DC follower error
* ---------------------------------------------------------------------------

* ---- corner ---------------------------------------------------------------
.include ../../build/models/tt.spice
.temp 27
.param vsupply = 3.3
* REF at the level where G V(REF) is 1.24 V
.param vinput  = 1.1625

.include ../../cells/qc_buffer.spice

* ---- supply and bias --------------------------------------------------------
vdd   vdd   0     {vsupply}
vss   vss   0     0
vsense vdd  vddbuf 0
iref  pref  vss   1u
xpr   pref  pref  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo   ib    pref  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
vib   ib    ibuf  0

* ---- input and load -----------------------------------------------------------
vref  refsrc vss  dc {vinput} ac 1
rsrc  refsrc inp  200k
cload out   vss   10p

xbuf  vddbuf vss inp out ibuf qc_buffer

.control
save v(out) v(inp) v(xbuf.fb) i(vsense) i(vib) i(vref)
+ @m.xbuf.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]  @m.xbuf.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xbuf.xamp.xml1.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xbuf.xamp.xml1.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xbuf.xamp.xmo1.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xbuf.xamp.xmo1.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xbuf.xamp.xmt1.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xbuf.xamp.xmt1.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xbuf.xamp.xms1.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xbuf.xamp.xms1.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xbuf.xamp.xmt1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xbuf.xamp.xmt1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
+ @m.xbuf.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xbuf.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
+ @m.xbuf.xamp.xmo1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xbuf.xamp.xmo1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]

* ---- operating point at the corner supply ----------------------------------
op
let offset_uv  = 1e6*(v(xbuf.fb) - v(inp))
let gain       = v(out)/v(xbuf.fb)
let idd_ua     = 1e6*i(vsense)
let ib_ua      = 1e6*i(vib)
let total_ua   = idd_ua + ib_ua
let iin_pa     = 1e12*i(vref)
let gmid_pair  = @m.xbuf.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]/@m.xbuf.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
let gmid_load  = @m.xbuf.xamp.xml1.msky130_fd_pr__pfet_g5v0d10v5[gm]/abs(@m.xbuf.xamp.xml1.msky130_fd_pr__pfet_g5v0d10v5[id])
let gmid_out   = @m.xbuf.xamp.xmo1.msky130_fd_pr__pfet_g5v0d10v5[gm]/abs(@m.xbuf.xamp.xmo1.msky130_fd_pr__pfet_g5v0d10v5[id])
let gmid_tail  = @m.xbuf.xamp.xmt1.msky130_fd_pr__nfet_g5v0d10v5[gm]/@m.xbuf.xamp.xmt1.msky130_fd_pr__nfet_g5v0d10v5[id]
let gmid_sink  = @m.xbuf.xamp.xms1.msky130_fd_pr__nfet_g5v0d10v5[gm]/@m.xbuf.xamp.xms1.msky130_fd_pr__nfet_g5v0d10v5[id]
let gm_pair_us = 1e6*@m.xbuf.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm_out_us  = 20e6*@m.xbuf.xamp.xmo1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let id_pair_ua = 1e6*@m.xbuf.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
let id_out_ua  = 20e6*abs(@m.xbuf.xamp.xmo1.msky130_fd_pr__pfet_g5v0d10v5[id])
let pair_vds_margin = @m.xbuf.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xbuf.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let out_vds_margin  = abs(@m.xbuf.xamp.xmo1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbuf.xamp.xmo1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "offset_uv = $&offset_uv"
echo "gain = $&gain"
echo "idd_ua = $&idd_ua"
echo "ib_ua = $&ib_ua"
echo "supply_total_ua = $&total_ua"
echo "input_current_pa = $&iin_pa"
echo "gmid_pair = $&gmid_pair"
echo "gmid_load = $&gmid_load"
echo "gmid_out = $&gmid_out"
echo "gmid_tail = $&gmid_tail"
echo "gmid_sink = $&gmid_sink"
echo "gm_pair_us = $&gm_pair_us"
echo "gm_out_us = $&gm_out_us"
echo "id_pair_ua = $&id_pair_ua"
echo "id_out_ua = $&id_out_ua"
echo "pair_vds_margin_v = $&pair_vds_margin"
echo "out_vds_margin_v = $&out_vds_margin"

* ---- tail headroom at the low end of REF ----------------------------------
alter vref dc = 1.10
op
let tail_vds    = @m.xbuf.xamp.xmt1.msky130_fd_pr__nfet_g5v0d10v5[vds]
let tail_vdsat  = @m.xbuf.xamp.xmt1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let tail_margin = tail_vds - tail_vdsat
echo "tail_vds_v = $&tail_vds"
echo "tail_vdsat_v = $&tail_vdsat"
echo "tail_margin_v = $&tail_margin"

* ---- input capacitance ------------------------------------------------------
alter vref dc = 1.1625
ac lin 1 10k 10k
let cin = abs(imag(i(vref)))/(2*pi*10e3)
let cin_ff = 1e15*cin
echo "input_cap_ff = $&cin_ff"

* ---- input offset across the supply range ---------------------------------
alter vdd dc = 3.0
op
let err_lo = 1e6*(v(xbuf.fb) - v(inp))
set error_low = "$&err_lo"
alter vdd dc = 5.5
op
let err_hi = 1e6*(v(xbuf.fb) - v(inp))
let line_uv = err_hi - $error_low
echo "error_3v0_uv = $error_low"
echo "error_5v5_uv = $&err_hi"
echo "line_shift_uv = $&line_uv"
.endc
.end
