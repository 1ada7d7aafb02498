* ---------------------------------------------------------------------------
* qc_opamp.spice: two-stage Miller error amplifier for the core loop
* ---------------------------------------------------------------------------
.subckt qc_opamp VDD VSS INP INM OUT IB

* bias reference
xnbias  IB    IB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ gm/ID 14 at 1 uA, unit for every sink

* tail sink, four units
* Low density keeps VDSAT near 0.12 V at 125 C, because the tail sits at 0.22 V
* with a 1.0 V input common mode in the hot corners.
xntail1 TAIL  IB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 4 uA tail
xntail2 TAIL  IB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xntail3 TAIL  IB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xntail4 TAIL  IB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair
* The offset reaches VREF times R1/R0 and stays as tilt after the trim. Four
* times the first 400 um2 cost 14 degrees of core loop margin at ff, 125 C
* (gate load on A1 and VB), so the pair has twice that area.
xninp1  N1    INP  TAIL VSS  sky130_fd_pr__nfet_g5v0d10v5 w=16 l=7 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ seven units of w=16, W 112 in all, gm/ID 19, 784 um2
xninp2  N1    INP  TAIL VSS  sky130_fd_pr__nfet_g5v0d10v5 w=16 l=7 ad=4.64 as=4.64 pd=32.58 ps=32.58
xninp3  N1    INP  TAIL VSS  sky130_fd_pr__nfet_g5v0d10v5 w=16 l=7 ad=4.64 as=4.64 pd=32.58 ps=32.58
xninp4  N1    INP  TAIL VSS  sky130_fd_pr__nfet_g5v0d10v5 w=16 l=7 ad=4.64 as=4.64 pd=32.58 ps=32.58
xninp5  N1    INP  TAIL VSS  sky130_fd_pr__nfet_g5v0d10v5 w=16 l=7 ad=4.64 as=4.64 pd=32.58 ps=32.58
xninp6  N1    INP  TAIL VSS  sky130_fd_pr__nfet_g5v0d10v5 w=16 l=7 ad=4.64 as=4.64 pd=32.58 ps=32.58
xninp7  N1    INP  TAIL VSS  sky130_fd_pr__nfet_g5v0d10v5 w=16 l=7 ad=4.64 as=4.64 pd=32.58 ps=32.58
xninm1  NM    INM  TAIL VSS  sky130_fd_pr__nfet_g5v0d10v5 w=16 l=7 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ seven units of w=16, W 112 in all, gm/ID 19, 784 um2
xninm2  NM    INM  TAIL VSS  sky130_fd_pr__nfet_g5v0d10v5 w=16 l=7 ad=4.64 as=4.64 pd=32.58 ps=32.58
xninm3  NM    INM  TAIL VSS  sky130_fd_pr__nfet_g5v0d10v5 w=16 l=7 ad=4.64 as=4.64 pd=32.58 ps=32.58
xninm4  NM    INM  TAIL VSS  sky130_fd_pr__nfet_g5v0d10v5 w=16 l=7 ad=4.64 as=4.64 pd=32.58 ps=32.58
xninm5  NM    INM  TAIL VSS  sky130_fd_pr__nfet_g5v0d10v5 w=16 l=7 ad=4.64 as=4.64 pd=32.58 ps=32.58
xninm6  NM    INM  TAIL VSS  sky130_fd_pr__nfet_g5v0d10v5 w=16 l=7 ad=4.64 as=4.64 pd=32.58 ps=32.58
xninm7  NM    INM  TAIL VSS  sky130_fd_pr__nfet_g5v0d10v5 w=16 l=7 ad=4.64 as=4.64 pd=32.58 ps=32.58

* mirror load
* Same W/L as the second-stage units, so the density and VSG still match.
xpmir   NM    NM   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ gm/ID 5.6, 400 um2, sets the offset slope
xpload  N1    NM   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ gm/ID 5.6, 400 um2, sets the offset slope

* keep-alive pull-ups
* Equal currents into both sides of the mirror cost no offset. With the pair
* cut off (both inputs near VSS after a supply dip or a PG held at 0 V), they
* pull N1 up in a few microseconds, so the output PMOS turns off and the sink
* and the start-up can pull PG down. Without them N1 recovers through the
* Miller capacitor on pair leakage alone, which took about 1 ms at ff, 125 C.
xnka    NKA   IB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 1 uA, IB unit
xpka1   NKA   NKA  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpka2   NKA   NKA  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpkan1  N1    NKA  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.5 uA, 40 um2 for 1 % match
xpkanm  NM    NKA  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.5 uA, 40 um2 for 1 % match

* second stage, eight load units
* Same unit and density as the mirror, so N1 balances with no systematic offset.
xpout1  OUT   N1   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ gm/ID 5.6, gm2 92 uS in total
xpout2  OUT   N1   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpout3  OUT   N1   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpout4  OUT   N1   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpout5  OUT   N1   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpout6  OUT   N1   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpout7  OUT   N1   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpout8  OUT   N1   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* second stage sink, twelve units, matching the mirror density of 1.5 uA a unit
xnsink1  OUT  IB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 12 uA sets gm2
xnsink2  OUT  IB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnsink3  OUT  IB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnsink4  OUT  IB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnsink5  OUT  IB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnsink6  OUT  IB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnsink7  OUT  IB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnsink8  OUT  IB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnsink9  OUT  IB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnsink10 OUT  IB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnsink11 OUT  IB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnsink12 OUT  IB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* miller compensation
xrzero  N1    NZ   VSS       sky130_fd_pr__res_high_po w=1.41 l=130  $ 29.5 kOhm, zero near the PG pole with the replica pairs on PG
xccomp  NZ    OUT            sky130_fd_pr__cap_mim_m3_1 w=75 l=75   $ 11.3 pF, crossover 0.2 to 0.34 MHz, 10 dB of gain margin with 2 to spare

* wire load estimate
cwtail  TAIL  VSS  20f
cwn1    N1    VSS  20f
cwnm    NM    VSS  20f
cwib    IB    VSS  20f

.ends qc_opamp
