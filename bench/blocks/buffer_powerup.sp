* qc_buffer power-up settling with a 20 us supply ramp

* ---------------------------------------------------------------------------
* buffer_powerup.sp: qc_buffer settling after a supply ramp
* ---------------------------------------------------------------------------

* ---- corner ---------------------------------------------------------------
.include ../../build/models/tt.spice
.temp 27
.param vsupply = 3.3
.param vinput  = 1.1625

.include ../../cells/qc_buffer.spice

* ---- supply and bias --------------------------------------------------------
vdd   vdd   0     pwl 0 0 20u {vsupply}
vss   vss   0     0
vsense vdd  vddbuf 0
* Reference set by a resistor, so IB grows with the supply as a real bias cell would.
rref  pref  vss   {(vsupply - 1.24)/1u}
xpr   pref  pref  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo   ib    pref  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
vib   ib    ibuf  0

* ---- input and load -----------------------------------------------------------
vref  refsrc vss  {vinput}
rsrc  refsrc inp  200k
cload out   vss   10p

xbuf  vddbuf vss inp out ibuf qc_buffer

.control
save v(out) v(inp) v(xbuf.fb) i(vsense) i(vib)
tran 20n 80u 0 50n
* FB is OUT / G, so it settles to 1 % of INP when OUT does to G V(INP)
let error = abs(v(xbuf.fb)/v(inp) - 1)
meas tran settle_time when error=0.01 cross=last
meas tran out_final find v(out) at=80u
meas tran out_peak max v(out) from=0 to=80u
meas tran idd_end avg i(vsense) from=70u to=80u
meas tran ib_end  avg i(vib)    from=70u to=80u
let supply_ua = 1e6*(idd_end + ib_end)
let settle_us = 1e6*settle_time
let after_ramp = 1e6*(settle_time - 20u)
echo "settle_time_us = $&settle_us"
echo "settle_after_ramp_us = $&after_ramp"
echo "out_final_v = $&out_final"
echo "out_peak_v = $&out_peak"
echo "supply_total_ua = $&supply_ua"
.endc
.end
