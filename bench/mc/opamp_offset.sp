* opamp_offset.sp: qc_opamp input offset at -40, 27 and 125 C
* ---------------------------------------------------------------------------
* opamp_offset.sp: qc_opamp input offset at -40, 27 and 125 C
* ---------------------------------------------------------------------------
.include cells/qc_opamp.spice

* supply and bias
vdd     VDD   0     {vdd}
iref    VDD   IB    1u

* amplifier with a core-like return
* The return copies the core at DC (0.5 V/V from PG to the input difference)
* and holds OUT near VDD - 1.4 V, so the settled input difference is the
* offset. The common mode follows the stack top at each temperature.
xamp    VDD   0     INP   INM   OUT   IB    qc_opamp
vinm    INM   0     1.32
eret    INP   INM   OUT   PGSET -0.5
vpgset  VDD   PGSET 1.4

.control
save v(INP) v(INM)
option temp=-40
alter vinm dc = 1.64
op
let value = 1e3*(v(INP) - v(INM))
set off_m40 = "$&value"
option temp=27
alter vinm dc = 1.32
op
let value = 1e3*(v(INP) - v(INM))
set off_27 = "$&value"
option temp=125
alter vinm dc = 1.00
op
let value = 1e3*(v(INP) - v(INM))
set off_125 = "$&value"
let slope = 1e3*(($off_125) - ($off_m40))/165
echo "offset_m40_mv = $off_m40"
echo "offset_27_mv = $off_27"
echo "offset_125_mv = $off_125"
echo "slope_uv_per_c = $&slope"
.endc
.end
