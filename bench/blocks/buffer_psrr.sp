* qc_buffer supply rejection with INP held

* ---------------------------------------------------------------------------
* buffer_psrr.sp: qc_buffer VDD to OUT rejection
* ---------------------------------------------------------------------------

* ---- corner ---------------------------------------------------------------
.include ../../build/models/tt.spice
.temp 27
.param vsupply = 3.3
.param vinput  = 1.1625

.include ../../cells/qc_buffer.spice

* ---- supply and bias --------------------------------------------------------
* The bias mirror sits on the rippled supply as the bias cell will.
vdd   vdd   0     dc {vsupply} ac 1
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
save v(out)
ac dec 20 10 100meg
let rej = -db(v(out))
meas ac psrr_10hz_db   find rej at=10
meas ac psrr_1khz_db   find rej at=1k
meas ac psrr_10khz_db  find rej at=10k
meas ac psrr_100khz_db find rej at=100k
meas ac psrr_1mhz_db   find rej at=1meg
meas ac psrr_min_db    min  rej from=10 to=100meg
echo "psrr_100khz_db = $&psrr_100khz_db"
.endc
.end
