* qc_buffer response to a 10 uA load step at OUT

* ---------------------------------------------------------------------------
* buffer_load_step.sp: qc_buffer load step into 10 pF
* ---------------------------------------------------------------------------

* ---- corner ---------------------------------------------------------------
.include ../../build/models/tt.spice
.temp 27
.param vsupply = 3.3
.param vinput  = 1.1625
* positive is drawn out of OUT, negative pushed into it
.param istep   = -10u

.include ../../cells/qc_buffer.spice

* ---- supply and bias --------------------------------------------------------
vdd   vdd   0     {vsupply}
vss   vss   0     0
iref  pref  vss   1u
xpr   pref  pref  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo   ib    pref  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- input and load ---------------------------------------------------------
* REF's own source impedance, and the step on at 5 us and off at 25 us with 100 ns edges
vref  refsrc vss  {vinput}
rsrc  refsrc inp  215k
cload out   vss   10p
iload out   vss   pwl 0 0 5u 0 5.1u {istep} 25u {istep} 25.1u 0

xbuf  vdd vss inp out ib qc_buffer

.control
set num_threads=1
save v(out)
tran 5n 45u 0 10n
meas tran base    find v(out) at=4.9u
meas tran loaded  find v(out) at=24.9u
meas tran final   find v(out) at=44.9u
meas tran on_max  max  v(out) from=5u  to=25u
meas tran on_min  min  v(out) from=5u  to=25u
meas tran off_max max  v(out) from=25u to=45u
meas tran off_min min  v(out) from=25u to=45u

* first excursion against the overshoot of the other sign, at each edge
let on_up     = on_max - base
let on_down   = base - on_min
let off_up    = off_max - loaded
let off_down  = loaded - off_min
let on_first  = max(on_up, on_down)
let on_ring   = 100*min(on_up, on_down)/on_first
let off_first = max(off_up, off_down)
let off_ring  = 100*min(off_up, off_down)/off_first
let on_mv     = 1e3*on_first
let off_mv    = 1e3*off_first
let shift_uv  = 1e6*(loaded - base)
echo "step_on_peak_mv = $&on_mv"
echo "step_on_ring_pct = $&on_ring"
echo "step_off_peak_mv = $&off_mv"
echo "step_off_ring_pct = $&off_ring"
echo "load_shift_uv = $&shift_uv"
.endc
.end
