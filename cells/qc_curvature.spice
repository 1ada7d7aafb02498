* ---------------------------------------------------------------------------
* qc_curvature.spice: amplifiers of the VT ln(T/T0) correction
* ---------------------------------------------------------------------------
.subckt qc_curvature VDD VSS IBC S0 REF CF CX CE CR CB FN FG XN XG

* ===========================================================================
* Bias
* ===========================================================================
xnb     IBC   IBC   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 5.8 at the 1 uA from the bias cell
xnp1    np1   IBC   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, 0.45 uA
xnp2    pbc   IBC   np1   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb     pbc   pbc   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 5, unit of both tails

* ===========================================================================
* VBE/R_F loop
* ===========================================================================
* Forces CF, the top of R_F, to V(S0). Its offset moves dV by VT/VBE of it
* only, so the pair is small and long, which keeps its gm and the loop's
* crossover low. The second stage's drain (FN) and the output bus (FG) are
* separate ports, joined in the top cell, so that a testbench can open the
* loop between them.
xpt1    t1    pbc   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.45 uA tail
xp1a    d1    S0    t1    t1    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 5, offset 4.1 mV sigma
xp1b    o1    CF    t1    t1    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1a    d1    d1    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1b    o1    d1    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1o    FN    o1    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gm/ID 4.5, keeps the second-stage gain low
xc1     o1    VSS   sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF, crossover 144 to 401 kHz

* output bus, unit w=2 l=5
* Short units keep the bus pole above the crossover. Their ratios enter dV
* only as VT ln of a constant, which the trim removes.
xpfd    FG    FG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode, 0.36 uA
xpf1    CF    FG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four units, VBE/R_F into R_F, 1.49 uA
xpf2    CF    FG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpf3    CF    FG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpf4    CF    FG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpe1    CE    FG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the same into QF
xpe2    CE    FG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpe3    CE    FG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpe4    CE    FG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr1    CR    FG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the same into its replica
xpr2    CR    FG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr3    CR    FG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr4    CR    FG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ===========================================================================
* dV/Rb loop
* ===========================================================================
* Forces CX, the top of Rb, to V(S0), so Rb carries dV/Rb into QF's emitter,
* and a copy carries the same into REF. The offset reaches VREF times R1/Rb.
* XN and XG are joined in the top cell, as FN and FG are. Every path of the
* loop, the one through REF and QO back to S0 too, passes between them.
xpt2    t2    pbc   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.45 uA tail
* pair as two fingers of w=20 a device, two devices a side, common centroid
xp2a1   d2    S0    t2    t2    sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16  $ gm/ID 18, W 80 a side in four fingers, 1,600 um2 a side, 0.43 mV sigma
xp2a2   d2    S0    t2    t2    sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xp2b1   o2    CX    t2    t2    sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xp2b2   o2    CX    t2    t2    sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* Four in series put the load in strong inversion, so its own mismatch
* counts for less at the input.
xn2a1   d2    d2    n2a1  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2a2   n2a1  d2    n2a2  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2a3   n2a2  d2    n2a3  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2a4   n2a3  d2    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2b1   o2    d2    n2b1  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2b2   n2b1  d2    n2b2  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2b3   n2b2  d2    n2b3  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2b4   n2b3  d2    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2o    XN    o2    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gm/ID 11 at 0.1 uA, VGS near the load's
xc2     o2    VSS   sky130_fd_pr__cap_mim_m3_1 w=39 l=39  $ 3 pF, crossover 8 to 57 kHz
xpxd    XG    XG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode, dV/Rb, 0.1 uA at 27 C
xpx1    CX    XG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dV/Rb into Rb
xpx2    REF   XG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the same into REF
xpx3    nxd   XG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ a third copy, taken back out of QF
xnxd    nxd   nxd   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnxm    CE    nxd   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sinks dV/Rb from CE, so QF carries VBE/R_F alone

* ===========================================================================
* Start aid of the dV/Rb loop
* ===========================================================================
* Cold, the pair sees only dV while xn2o is off, and o2 would take about
* 90 us to reach the second stage's VGS. Until the load mirror runs, o2 is
* tied to hm, a copy of that VGS, which also takes the pair's output current
* while d2 charges. The mirror releases the tie, because the loop already
* conducts through it long before the mirror is up.
xpas    sup   pbc   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.45 uA into hm while held
xnae    sup   hold  hm    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cuts that current on release
xnhm    hm    hm    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ eight second stages
xnas    o2    hold  hm    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ narrow and long, 4 pA left in o2 at ff, 125 C

* release on the load mirror
* Four in series pull hold up with 23 to 46 nA. The sense carries 2.8 to 4.1
* times that with the mirror fully on, so hold falls when the mirror reaches
* about a third of its current.
xphr1   hr1   pbc   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphr2   hr2   pbc   hr1   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphr3   hr3   pbc   hr2   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphr4   hold  pbc   hr3   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhs    hold  d2    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ===========================================================================
* QF base-current return
* ===========================================================================
* The replica's base current (0.10 uA at 27 C) is returned 1:1 at QF and at
* the replica, as stack A's is.
xnfd    CB    CB    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 11
xnfm    nfr   CB    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfrd   nfr   nfr   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfre   CE    nfr   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1:1 at QF
xpfrr   CR    nfr   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1:1 at the replica

* wire load estimate
cwpbc   pbc   VSS 30f
cwo1    o1    VSS 20f
cwfg    FG    VSS 40f
cwo2    o2    VSS 20f
cwxg    XG    VSS 30f
cwnfr   nfr   VSS 20f
cwhold  hold  VSS 20f
cwhm    hm    VSS 20f

.ends qc_curvature
