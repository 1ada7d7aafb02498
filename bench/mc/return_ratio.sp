* return_ratio.sp: qc_mirrors base-current returns against the core current
.include cells/qc_mirrors.spice

* supply
vdd     VDD   0     {vdd}

* source outputs held at the core's voltages
* The voltages and the replica base currents below were read from one
* operating point of the whole circuit at tt, 3.3 V and code 1000, at -40, 27
* and 125 C, with ammeters between the BA and BB pins of qc_array and
* qc_mirrors. BA and BB find their own level on the sink diodes, and RA holds
* the gate of each sink cascode.
va0     A0    0     0.69
va1     A1    0     1.37
vb0     B0    0     0.63
vvb     VB    0     1.37
vb1     B1    0     1.27
vref    REF   0     1.17
vs0     S0    0     0.69
vra     RA    0     1.67
vrb     RB    0     1.62
xdut    VDD   0     PG    A0    A1    VB    B0    B1    REF   S0    RA    RB    BA    BB    qc_mirrors

* replica base currents
* QRA gives 221.6, 174.8 and 128.9 nA and QRB 239.9, 187.4 and 134.6 nA at
* -40, 27 and 125 C, 11.0, 6.9 and 4.1 % of I for stack A and 11.9, 7.4 and
* 4.2 % for stack B, each returned 1:1.
iba     0     BA    0
ibb     0     BB    0

* PG reference
* A diode-connected copy of the R0 source takes the R0 source's current of
* the same operating points, 2.529 uA at 27 C.
iset    PG    0     2.529u
xpd1    npd   PG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=32 l=18 ad=9.28 as=9.28 pd=64.6 ps=64.6
xpd2    PG    PG    npd   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=32 l=18 ad=9.28 as=9.28 pd=64.6 ps=64.6

* Each return is the held node's current with the base currents fed, less
* that with them off, over the set PTAT current. The set current is used in
* place of the R0 source's own, whose mismatch the source ratio bench holds.
.control
save i(va1) i(vb1) i(vs0)

* -40 C, returns off
option temp=-40
alter va0  dc = 0.81
alter va1  dc = 1.61
alter vb0  dc = 0.76
alter vvb  dc = 1.61
alter vb1  dc = 1.53
alter vs0  dc = 0.81
alter vra  dc = 1.86
alter vrb  dc = 1.83
alter iset dc = 2.017u
alter iba  dc = 0
alter ibb  dc = 0
op
let value = i(va1)
set a1_off = "$&value"
let value = i(vb1)
set b1_off = "$&value"
let value = i(vs0)
set s0_off = "$&value"

* -40 C, returns on
alter iba  dc = 221.6n
alter ibb  dc = 239.9n
op
let value = 100*(i(va1) - ($a1_off))/2.0170e-06
set ret_a1_m40 = "$&value"
let value = 100*(i(vb1) - ($b1_off))/2.0170e-06
set ret_b1_m40 = "$&value"
let value = 100*(i(vs0) - ($s0_off))/2.0170e-06
set ret_s0_m40 = "$&value"
let value = 100*2.2160e-07/2.0170e-06
set fed_a_m40 = "$&value"
let value = 100*2.3990e-07/2.0170e-06
set fed_b_m40 = "$&value"
let miss = abs((i(va1) - ($a1_off))/2.2160e-07 - 1)
let miss = max(miss, abs((i(vs0) - ($s0_off))/2.2160e-07 - 1))
let miss = max(miss, abs((i(vb1) - ($b1_off))/2.3990e-07 - 1))
if miss > 0.3
  set state = "a return is more than 30 % off its base current at -40 C"
end

* 27 C, returns off
option temp=27
alter va0  dc = 0.69
alter va1  dc = 1.37
alter vb0  dc = 0.63
alter vvb  dc = 1.37
alter vb1  dc = 1.27
alter vs0  dc = 0.69
alter vra  dc = 1.67
alter vrb  dc = 1.62
alter iset dc = 2.529u
alter iba  dc = 0
alter ibb  dc = 0
op
let value = i(va1)
set a1_off = "$&value"
let value = i(vb1)
set b1_off = "$&value"
let value = i(vs0)
set s0_off = "$&value"

* 27 C, returns on
alter iba  dc = 174.8n
alter ibb  dc = 187.4n
op
let value = 100*(i(va1) - ($a1_off))/2.5290e-06
set ret_a1_27 = "$&value"
let value = 100*(i(vb1) - ($b1_off))/2.5290e-06
set ret_b1_27 = "$&value"
let value = 100*(i(vs0) - ($s0_off))/2.5290e-06
set ret_s0_27 = "$&value"
let value = 100*1.7480e-07/2.5290e-06
set fed_a_27 = "$&value"
let value = 100*1.8740e-07/2.5290e-06
set fed_b_27 = "$&value"
let miss = abs((i(va1) - ($a1_off))/1.7480e-07 - 1)
let miss = max(miss, abs((i(vs0) - ($s0_off))/1.7480e-07 - 1))
let miss = max(miss, abs((i(vb1) - ($b1_off))/1.8740e-07 - 1))
if miss > 0.3
  set state = "a return is more than 30 % off its base current at 27 C"
end

* 125 C, returns off
option temp=125
alter va0  dc = 0.50
alter va1  dc = 1.00
alter vb0  dc = 0.43
alter vvb  dc = 1.00
alter vb1  dc = 0.86
alter vs0  dc = 0.50
alter vra  dc = 1.36
alter vrb  dc = 1.29
alter iset dc = 3.175u
alter iba  dc = 0
alter ibb  dc = 0
op
let value = i(va1)
set a1_off = "$&value"
let value = i(vb1)
set b1_off = "$&value"
let value = i(vs0)
set s0_off = "$&value"

* 125 C, returns on
alter iba  dc = 128.9n
alter ibb  dc = 134.6n
op
let value = 100*(i(va1) - ($a1_off))/3.1750e-06
set ret_a1_125 = "$&value"
let value = 100*(i(vb1) - ($b1_off))/3.1750e-06
set ret_b1_125 = "$&value"
let value = 100*(i(vs0) - ($s0_off))/3.1750e-06
set ret_s0_125 = "$&value"
let value = 100*1.2890e-07/3.1750e-06
set fed_a_125 = "$&value"
let value = 100*1.3460e-07/3.1750e-06
set fed_b_125 = "$&value"
let miss = abs((i(va1) - ($a1_off))/1.2890e-07 - 1)
let miss = max(miss, abs((i(vs0) - ($s0_off))/1.2890e-07 - 1))
let miss = max(miss, abs((i(vb1) - ($b1_off))/1.3460e-07 - 1))
if miss > 0.3
  set state = "a return is more than 30 % off its base current at 125 C"
end

* A return more than 30 % off its fed current, far beyond the returns'
* mismatch, means a mirror out of its wanted state. Its sample is then
* voided by the missing figures.
if $?state
  echo "Error: $state"
else
  echo "ret_a1_m40_pct = $ret_a1_m40"
  echo "ret_a1_27_pct = $ret_a1_27"
  echo "ret_a1_125_pct = $ret_a1_125"
  echo "ret_b1_m40_pct = $ret_b1_m40"
  echo "ret_b1_27_pct = $ret_b1_27"
  echo "ret_b1_125_pct = $ret_b1_125"
  echo "ret_s0_m40_pct = $ret_s0_m40"
  echo "ret_s0_27_pct = $ret_s0_27"
  echo "ret_s0_125_pct = $ret_s0_125"
  echo "fed_a_m40_pct = $fed_a_m40"
  echo "fed_a_27_pct = $fed_a_27"
  echo "fed_a_125_pct = $fed_a_125"
  echo "fed_b_m40_pct = $fed_b_m40"
  echo "fed_b_27_pct = $fed_b_27"
  echo "fed_b_125_pct = $fed_b_125"
end
.endc
.end
