* qc_buffer loop gain into 10 pF, Tian's method above the divider

* ---------------------------------------------------------------------------
* buffer_loop.sp: qc_buffer loop gain and phase margin
* ---------------------------------------------------------------------------

* ---- corner ---------------------------------------------------------------
.include ../../build/models/tt.spice
.temp 27
.param vsupply = 3.3
.param vinput  = 1.1625
* positive is drawn out of OUT, negative pushed into it
.param iload   = 0

.include ../../cells/qc_buffer.spice

* ---- supply and bias --------------------------------------------------------
vdd   vdd   0     {vsupply}
vss   vss   0     0
* bias source, PMOS mirror as in the bias cell
iref  pref  vss   1u
xpr   pref  pref  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo   ib    pref  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- input and load -----------------------------------------------------------
vref  refsrc vss  {vinput}
rsrc  refsrc inp  200k
cload out   vss   10p
iload out   vss   {iload}

* ---- loop break -------------------------------------------------------------
* The cell's amplifier and divider are used, with the probe between OUT and the divider top.
xamp  vdd vss inp fb out ib qc_buffer_amp
xdiv  top fb  vss qc_buffer_divider
cfb   fb  vss 20f
vprobe top  out   dc 0 ac 1
iprobe 0    top   dc 0 ac 0

.control
save v(out) v(top) i(vprobe)

* voltage injection
ac dec 40 10 1g
let tv = -v(out)/v(top)

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 1g
let ti = i(vprobe)/(1 - i(vprobe))

* combine the two runs
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phase_at_ugf find tph at=ugf
meas ac dc_gain_db find tdb at=10
let pm = 180 + phase_at_ugf
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
echo "loop_gain_dc_db = $&dc_gain_db"
meas ac peak_above_ugf max tdb from=ugf to=1g
echo "peak_above_ugf_db = $&peak_above_ugf"
meas ac f180 when tph=-180
meas ac gain_at_f180 find tdb at=f180
let gain_margin = -gain_at_f180
echo "gain_margin_db = $&gain_margin"
.endc
.end
