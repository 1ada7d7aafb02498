* buffer_offset.sp: qc_buffer input offset and gain at -40, 27 and 125 C
* ---------------------------------------------------------------------------
* buffer_offset.sp: qc_buffer input offset and gain at -40, 27 and 125 C
* ---------------------------------------------------------------------------
.include cells/qc_buffer.spice

* supply, bias and input
* INP sits where G V(INP) is 1.24 V. The offset is taken at the divider tap,
* FB minus INP, so it is referred to the input and reaches VREF times G.
vdd     VDD   0     {vdd}
iref    VDD   IB    1u
vin     INP   0     1.1625
cload   OUT   0     10p
xbuf    VDD   0     INP   OUT   IB    qc_buffer

.control
set num_threads=1
save v(INP) v(OUT) v(xbuf.FB)
option temp=-40
op
let value = 1e3*(v(xbuf.FB) - v(INP))
set off_m40 = "$&value"
option temp=27
op
let value = 1e3*(v(xbuf.FB) - v(INP))
set off_27 = "$&value"
let gain = v(OUT)/v(xbuf.FB)
set gain_27 = "$&gain"
option temp=125
op
let value = 1e3*(v(xbuf.FB) - v(INP))
set off_125 = "$&value"
let slope = 1e3*(($off_125) - ($off_m40))/165
echo "offset_m40_mv = $off_m40"
echo "offset_27_mv = $off_27"
echo "offset_125_mv = $off_125"
echo "slope_uv_per_c = $&slope"
echo "gain_27 = $gain_27"
.endc
.end
