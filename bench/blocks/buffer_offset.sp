* qc_buffer random offset, Monte Carlo on device mismatch

* ---------------------------------------------------------------------------
* buffer_offset.sp: qc_buffer mismatch offset sigma
* ---------------------------------------------------------------------------

* ---- corner ---------------------------------------------------------------
.include ../../build/models/tt_mm.spice
.temp 27
.param vsupply = 3.3
.param vinput  = 1.1625

.include ../../cells/qc_buffer.spice

* ---- supply and bias --------------------------------------------------------
vdd   vdd   0     {vsupply}
vss   vss   0     0
iref  pref  vss   1u
xpr   pref  pref  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo   ib    pref  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- input and load -----------------------------------------------------------
vref  refsrc vss  {vinput}
rsrc  refsrc inp  200k
cload out   vss   10p

xbuf  vdd vss inp out ib qc_buffer

.control
save v(xbuf.fb) v(inp)
set runs  = 500
set sum   = 0
set sumsq = 0
set worst = 0
setseed 11
repeat $runs
  mc_source
  op
  let off = 1e3*(v(xbuf.fb) - v(inp))
  let s = $sum + off
  let q = $sumsq + off*off
  let w = max(abs(off), $worst)
  set sum   = "$&s"
  set sumsq = "$&q"
  set worst = "$&w"
  destroy all
end
let mean  = $sum/$runs
let sigma = sqrt($sumsq/$runs - mean*mean)
echo "mc_runs = $runs"
echo "offset_mean_mv = $&mean"
echo "offset_sigma_mv = $&sigma"
echo "offset_worst_mv = $worst"
.endc
.end
