* buffer_offset.sp: qc_buffer input offset at -40, 27 and 125 C
* ---------------------------------------------------------------------------
* buffer_offset.sp: qc_buffer input offset at -40, 27 and 125 C
* ---------------------------------------------------------------------------
.include cells/qc_buffer.spice

* supply, bias and input
vdd     VDD   0     {vdd}
iref    VDD   IB    1u
vin     INP   0     1.24
cload   OUT   0     10p
xbuf    VDD   0     INP   OUT   IB    qc_buffer

.control
save v(INP) v(OUT)
option temp=-40
op
let value = 1e3*(v(OUT) - v(INP))
set off_m40 = "$&value"
option temp=27
op
let value = 1e3*(v(OUT) - v(INP))
set off_27 = "$&value"
option temp=125
op
let value = 1e3*(v(OUT) - v(INP))
set off_125 = "$&value"
let slope = 1e3*(($off_125) - ($off_m40))/165
echo "offset_m40_mv = $off_m40"
echo "offset_27_mv = $off_27"
echo "offset_125_mv = $off_125"
echo "slope_uv_per_c = $&slope"
.endc
.end
