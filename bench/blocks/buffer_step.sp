* qc_buffer small-signal step on INP, 10 mV through 200 kOhm

* ---------------------------------------------------------------------------
* buffer_step.sp: qc_buffer 10 mV input step response
* ---------------------------------------------------------------------------

* ---- corner ---------------------------------------------------------------
.include ../../build/models/tt.spice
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
* 10 mV up at 5 us and back down at 25 us, 100 ns edges
vref  refsrc vss  pwl 0 {vinput} 5u {vinput} 5.1u {vinput+0.01} 25u {vinput+0.01} 25.1u {vinput}
rsrc  refsrc inp  200k
cload out   vss   10p

xbuf  vdd vss inp out ib qc_buffer

.control
save v(out)
tran 5n 45u 0 10n
meas tran base     find v(out) at=4.9u
meas tran high     find v(out) at=24.9u
meas tran low      find v(out) at=44.9u
meas tran peak     max  v(out) from=5u  to=25u
meas tran trough   min  v(out) from=25u to=45u
let step        = high - base
let overshoot_up   = 100*(peak - high)/step
let overshoot_down = 100*(low - trough)/step
let error_up    = abs(v(out) - high)
let error_down  = abs(v(out) - low)
meas tran cross_up   when error_up=1e-4   cross=last from=5u  to=25u
meas tran cross_down when error_down=1e-4 cross=last from=25u to=45u
let settle_up_us   = 1e6*(cross_up - 5u)
let settle_down_us = 1e6*(cross_down - 25u)
let step_mv = 1e3*step
echo "step_mv = $&step_mv"
echo "overshoot_up_pct = $&overshoot_up"
echo "overshoot_down_pct = $&overshoot_down"
echo "settle_up_1pct_us = $&settle_up_us"
echo "settle_down_1pct_us = $&settle_down_us"
.endc
.end
