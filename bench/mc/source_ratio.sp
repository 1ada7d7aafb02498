* source_ratio.sp: qc_mirrors source currents against the R0 source
.include cells/qc_mirrors.spice

* supply
vdd     VDD   0     {vdd}

* source outputs held at the core's voltages
* BA and BB are held at 0 V so that every base-current return is off and each
* node takes its source alone.
va0     A0    0     0.66
va1     A1    0     1.32
vb0     B0    0     0.61
vvb     VB    0     1.32
vb1     B1    0     1.21
vref    REF   0     1.23
vs0     S0    0     0.66
vra     RA    0     0.66
vrb     RB    0     0.61
vba     BA    0     0
vbb     BB    0     0
xdut    VDD   0     PG    A0    A1    VB    B0    B1    REF   S0    RA    RB    BA    BB    qc_mirrors

* PG reference
* A diode-connected copy of the R0 source takes the core's PTAT current, 2.5 uA
* at 27 C. Its own mismatch moves every source together, so the ratios keep.
iset    PG    0     2.5u
xpd1    npd   PG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=32 l=18 ad=9.28 as=9.28 pd=64.6 ps=64.6
xpd2    PG    PG    npd   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=32 l=18 ad=9.28 as=9.28 pd=64.6 ps=64.6

.control
save i(va0) i(va1) i(vb0) i(vvb) i(vref) i(vra) i(vrb)
option temp=-40
alter va0 dc = 0.82
alter vs0 dc = 0.82
alter vra dc = 0.82
alter va1 dc = 1.64
alter vvb dc = 1.64
alter vb0 dc = 0.78
alter vrb dc = 0.78
alter vb1 dc = 1.56
alter iset dc = 1.9420u
op
let value = 100*(i(vref)/i(vvb) - 1)
set ref_m40 = "$&value"
let value = 100*(i(va0)/i(vvb) - 1)
set a0_m40 = "$&value"
let value = 100*(i(va1)/i(vvb) - 1)
set a1_m40 = "$&value"
let value = 100*(i(vb0)/i(vvb) - 1)
set b0_m40 = "$&value"
let value = 100*(i(vra)/i(vvb) - 1)
set ra_m40 = "$&value"
let value = 100*(i(vrb)/i(vvb) - 1)
set rb_m40 = "$&value"
let value = 1e6*i(vvb)
set i_m40 = "$&value"
option temp=27
alter va0 dc = 0.66
alter vs0 dc = 0.66
alter vra dc = 0.66
alter va1 dc = 1.32
alter vvb dc = 1.32
alter vb0 dc = 0.61
alter vrb dc = 0.61
alter vb1 dc = 1.21
alter iset dc = 2.5u
op
let value = 100*(i(vref)/i(vvb) - 1)
set ref_27 = "$&value"
let value = 100*(i(va0)/i(vvb) - 1)
set a0_27 = "$&value"
let value = 100*(i(va1)/i(vvb) - 1)
set a1_27 = "$&value"
let value = 100*(i(vb0)/i(vvb) - 1)
set b0_27 = "$&value"
let value = 100*(i(vra)/i(vvb) - 1)
set ra_27 = "$&value"
let value = 100*(i(vrb)/i(vvb) - 1)
set rb_27 = "$&value"
let value = 1e6*i(vvb)
set i_27 = "$&value"
option temp=125
alter va0 dc = 0.50
alter vs0 dc = 0.50
alter vra dc = 0.50
alter va1 dc = 1.00
alter vvb dc = 1.00
alter vb0 dc = 0.43
alter vrb dc = 0.43
alter vb1 dc = 0.86
alter iset dc = 3.3163u
op
let value = 100*(i(vref)/i(vvb) - 1)
set ref_125 = "$&value"
let value = 100*(i(va0)/i(vvb) - 1)
set a0_125 = "$&value"
let value = 100*(i(va1)/i(vvb) - 1)
set a1_125 = "$&value"
let value = 100*(i(vb0)/i(vvb) - 1)
set b0_125 = "$&value"
let value = 100*(i(vra)/i(vvb) - 1)
set ra_125 = "$&value"
let value = 100*(i(vrb)/i(vvb) - 1)
set rb_125 = "$&value"
let value = 1e6*i(vvb)
set i_125 = "$&value"
echo "i_m40_ua = $i_m40"
echo "i_27_ua = $i_27"
echo "i_125_ua = $i_125"
echo "ref_m40_pct = $ref_m40"
echo "ref_27_pct = $ref_27"
echo "ref_125_pct = $ref_125"
echo "a0_m40_pct = $a0_m40"
echo "a0_27_pct = $a0_27"
echo "a0_125_pct = $a0_125"
echo "a1_m40_pct = $a1_m40"
echo "a1_27_pct = $a1_27"
echo "a1_125_pct = $a1_125"
echo "b0_m40_pct = $b0_m40"
echo "b0_27_pct = $b0_27"
echo "b0_125_pct = $b0_125"
echo "ra_m40_pct = $ra_m40"
echo "ra_27_pct = $ra_27"
echo "ra_125_pct = $ra_125"
echo "rb_m40_pct = $rb_m40"
echo "rb_27_pct = $rb_27"
echo "rb_125_pct = $rb_125"
.endc
.end
