* ---------------------------------------------------------------------------
* qc_startup.spice: core start-up and amplifier bias cell
* ---------------------------------------------------------------------------
.subckt qc_startup VDD VSS PG A1 IBO IBB IBC

* ===========================================================================
* Bias loop
* ===========================================================================
xmn1  nb  nb  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ gm/ID 16, unit of the 1:4 loop pair
xmnd  nbc nbc nb  VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ gm/ID 17, sets the cascode gate one VGS above nb
xmn2a d2  nb  ns  VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ gm/ID 19, four units give the 1:4 ratio
xmn2b d2  nb  ns  VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2c d2  nb  ns  VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2d d2  nb  ns  VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnc  pb  nbc d2  VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ gm/ID 17, holds the pair drains equal, 3.0 to 5.5 V drift 6 %
xrb1  ns  rm  VSS sky130_fd_pr__res_high_po w=0.69 l=60  $ 120 um total sets 1 uA at tt 27 C
xrb2  rm  VSS VSS sky130_fd_pr__res_high_po w=0.69 l=60
xmp1  nbc pb  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 3.7, long L for mirror match
xmp2  pb  pb  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 3.7, long L for mirror match

* amplifier bias outputs
xmpo  IBO pb  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 3.7, 1 uA into the op-amp IB pin
xmpb  IBB pb  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 3.7, 1 uA into the buffer IB pin
xmpk  IBC pb  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 3.7, 1 uA into the curvature amplifiers

* bias loop start-up
* Only the start-up node is pulled up, and the pull-up gate sits on nb so
* that it weakens once the loop runs.
xmpu1 su1 nb  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ stack of eight keeps the standing pull-up near 80 nA
xmpu2 su2 nb  su1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu3 su3 nb  su2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu4 su4 nb  su3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu5 su5 nb  su4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu6 su6 nb  su5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu7 su7 nb  su6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu8 ss  nb  su7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmns1 ss  nb  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ two units sink far more than the pull-up
xmns2 ss  nb  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnst pb  ss  nb  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ narrow kick device, off by 0.85 V VGS when running

* ===========================================================================
* Core start-up
* ===========================================================================
xmpc  cmp PG  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=18 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ quarter of a core source, 625 nA when running
xmr1  cmp nb  r1  VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ gm/ID 19, eight in series make I/8 near 110 nA
xmr2  r1  nb  r2  VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmr3  r2  nb  r3  VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmr4  r3  nb  r4  VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmr5  r4  nb  r5  VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmr6  r5  nb  r6  VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmr7  r6  nb  r7  VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmr8  r7  nb  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* release inverter
xmpi  en  cmp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long L limits the crossover current
xmni  en  cmp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long L limits the crossover current

* injection
xmj   PG  en  inj VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long L keeps release leakage in the pA range at 125 C
xml1  inj nb  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ gm/ID 11, three units bound the injection near 3 uA
xml2  inj nb  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xml3  inj nb  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* lift of A1
* PG alone can't restart a core whose stacks are discharging with VB above A1,
* because the op-amp then holds PG at VDD with its output PMOS in triode. A
* bounded current into A1 turns the op-amp's inputs over until the release.
xmla  la  pb  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 3.7, 1 uA copy of the bias unit
xmsa  A1  cmp la  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch on cmp, small drain keeps leakage into A1 in the pA range

* wire load estimate
cwnb  nb  VSS 50f
cwpb  pb  VSS 50f
cwcmp cmp VSS 20f
cwen  en  VSS 20f
cwla  la  VSS 10f

.ends qc_startup
