* array_error.sp: qc_array error at VREF at -40, 27 and 125 C
.include cells/qc_array.spice
.include cells/qc_trim.spice

* supply and code 1000
vdd     VDD   0     {vdd}
vt0     T0    0     0
vt1     T1    0     0
vt2     T2    0     0
vt3     T3    0     {vdd}
xtrim   VDD   0     T0    T1    T2    T3    S0    S1    S2    S3    S4    qc_trim

* ideal PTAT sources
* Every branch takes exactly I, with the replicas idle, so the core voltage
* V(S0) + (R1/R0) (V(A1) - V(B1)) holds the PNP and resistor errors alone.
* QF takes I too, so V(S0) - V(CE) is the VBE error of the correction's pair,
* which reaches VREF times R1/Rb. R_F and Rb carry nothing.
ia0     0     A0    2.5u
ia1     0     A1    2.5u
ib0     0     B0    2.5u
ivb     0     VB    2.5u
iref    0     REF   2.5u
ira     0     RA    2.5u
irb     0     RB    2.5u
ice     0     CE    2.5u
icr     0     CR    2.5u
vcf     CF    0     0
vcb     CB    0     0
rcx     CX    CE    1
vba     BA    0     0
vbb     BB    0     0
xarray  0     A0    A1    B0    B1    VB    REF   S0    S1    S2    S3    S4    RA    RB    BA    BB    CF    CX    CE    CR    CB    qc_array

.control
save v(A1) v(B1) v(VB) v(REF) v(S0) v(CE)
option temp=-40
alter ia0 dc = 1.9420u
alter ia1 dc = 1.9420u
alter ib0 dc = 1.9420u
alter ivb dc = 1.9420u
alter iref dc = 1.9420u
alter ice dc = 1.9420u
op
let value = v(S0) + (v(REF) - v(S0))/(v(VB) - v(B1))*(v(A1) - v(B1))
set core_m40 = "$&value"
let value = 1e3*(v(S0) - v(CE))
set dv_m40 = "$&value"
option temp=27
alter ia0 dc = 2.5u
alter ia1 dc = 2.5u
alter ib0 dc = 2.5u
alter ivb dc = 2.5u
alter iref dc = 2.5u
alter ice dc = 2.5u
op
let value = v(S0) + (v(REF) - v(S0))/(v(VB) - v(B1))*(v(A1) - v(B1))
set core_27 = "$&value"
let value = 1e3*(v(S0) - v(CE))
set dv_27 = "$&value"
option temp=125
alter ia0 dc = 3.3163u
alter ia1 dc = 3.3163u
alter ib0 dc = 3.3163u
alter ivb dc = 3.3163u
alter iref dc = 3.3163u
alter ice dc = 3.3163u
op
let value = v(S0) + (v(REF) - v(S0))/(v(VB) - v(B1))*(v(A1) - v(B1))
set core_125 = "$&value"
let value = 1e3*(v(S0) - v(CE))
set dv_125 = "$&value"
echo "core_m40_v = $core_m40"
echo "core_27_v = $core_27"
echo "core_125_v = $core_125"
echo "dv_m40_mv = $dv_m40"
echo "dv_27_mv = $dv_27"
echo "dv_125_mv = $dv_125"
.endc
.end
