* curvature_offset.sp: dV loop input offset of qc_curvature at -40, 27 and 125 C
.include cells/qc_curvature.spice

* supply and bias
vdd     VDD   0     {vdd}
ibc     VDD   IBC   1u

* array held at the core's voltages
* S0, CE and CR are the emitters of QO, QF and its replica, REF the top of
* R1 and CB the replica's base current, read from an operating point of the
* whole circuit at tt, 3.3 V and code 1000. R_F and Rb are ideal, so only the
* amplifiers' own errors are left: V(CX) - V(S0) is the dV loop's offset and
* V(CF) - V(S0) the VBE/R_F loop's. The current into REF against Rb's is the
* error of the correction's copy, and the current into CE, QF's emitter
* current, against R_F's is the error of QF's feed, its sink and its return.
vs0     S0    0     0.688
vce     CE    0     0.674
vcr     CR    0     1.600
vref    REF   0     1.167
rf      CF    0     452k
rb      CX    CE    147k
icb     0     CB    102.6n
xdut    VDD   0     IBC   S0    REF   CF    CX    CE    CR    CB    FG    FG    XG    XG    qc_curvature

.control
set num_threads=1
save v(S0) v(CX) v(CF) v(CE) i(vref) i(vce)

* dV is 3, 14 and 42 mV at -40, 27 and 125 C
option temp=-40
alter vs0 dc = 0.807
alter vce dc = 0.804
alter vcr dc = 1.849
alter icb dc = 194.1n
op
let value = 1e3*(v(CX) - v(S0))
set off_m40 = "$&value"
let value = 1e3*(v(CF) - v(S0))
set rf_m40 = "$&value"
let value = 100*(i(vref)*147k/(v(CX) - v(CE)) - 1)
set copy_m40 = "$&value"
let value = 100*(i(vce)*452k/v(CF) - 1)
set feed_m40 = "$&value"
let value = 1e3*(v(CX) - v(CE))
set drop_m40 = "$&value"
let value = v(S0)
set s0_m40 = "$&value"
option temp=27
alter vs0 dc = 0.688
alter vce dc = 0.674
alter vcr dc = 1.600
alter icb dc = 102.6n
op
let value = 1e3*(v(CX) - v(S0))
set off_27 = "$&value"
let value = 1e3*(v(CF) - v(S0))
set rf_27 = "$&value"
let value = 100*(i(vref)*147k/(v(CX) - v(CE)) - 1)
set copy_27 = "$&value"
let value = 100*(i(vce)*452k/v(CF) - 1)
set feed_27 = "$&value"
let value = 1e3*(v(CX) - v(CE))
set drop_27 = "$&value"
let value = v(S0)
set s0_27 = "$&value"
option temp=125
alter vs0 dc = 0.505
alter vce dc = 0.463
alter vcr dc = 1.202
alter icb dc = 42.2n
op
let value = 1e3*(v(CX) - v(S0))
set off_125 = "$&value"
let value = 1e3*(v(CF) - v(S0))
set rf_125 = "$&value"
let value = 100*(i(vref)*147k/(v(CX) - v(CE)) - 1)
set copy_125 = "$&value"
let value = 100*(i(vce)*452k/v(CF) - 1)
set feed_125 = "$&value"
let value = 1e3*(v(CX) - v(CE))
set drop_125 = "$&value"
let value = v(S0)
set s0_125 = "$&value"
let slope = 1e3*(($off_125) - ($off_m40))/165
echo "offset_m40_mv = $off_m40"
echo "offset_27_mv = $off_27"
echo "offset_125_mv = $off_125"
echo "slope_uv_per_c = $&slope"
echo "rf_offset_m40_mv = $rf_m40"
echo "rf_offset_27_mv = $rf_27"
echo "rf_offset_125_mv = $rf_125"
echo "copy_m40_pct = $copy_m40"
echo "copy_27_pct = $copy_27"
echo "copy_125_pct = $copy_125"
echo "feed_m40_pct = $feed_m40"
echo "feed_27_pct = $feed_27"
echo "feed_125_pct = $feed_125"
echo "drop_m40_mv = $drop_m40"
echo "drop_27_mv = $drop_27"
echo "drop_125_mv = $drop_125"
echo "s0_m40_v = $s0_m40"
echo "s0_27_v = $s0_27"
echo "s0_125_v = $s0_125"
.endc
.end
