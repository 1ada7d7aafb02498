* ---------------------------------------------------------------------------
* qc_curvature.spice: amplifiers of the VT ln(T/T0) correction
* ---------------------------------------------------------------------------
.subckt qc_curvature VDD VSS IBC S0 REF CF CX CE CR CB FN FG XN XG

* ===========================================================================
* Bias
* ===========================================================================
xnb     IBC   IBC   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA from the bias cell
xnp1    np1   IBC   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, about 0.5 uA
xnp2    pbc   IBC   np1   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb     pbc   pbc   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail reference

* ===========================================================================
* VBE/R_F loop
* ===========================================================================
* Forces CF, the top of R_F, to V(S0). Its offset moves dV by VT/VBE of it
* only, so the pair is small and long, which keeps its gm and the loop's
* crossover low. The second stage's drain (FN) and the output bus (FG) are
* separate ports, joined in the top cell, so that a testbench can open the
* loop between them.
xpt1    t1    pbc   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.5 uA tail
xp1a    d1    S0    t1    t1    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1b    o1    CF    t1    t1    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1a    d1    d1    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1b    o1    d1    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1o    FN    o1    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second stage
xc1     o1    VSS   sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ dominant pole

* output bus, unit w=2 l=5
xpfd    FG    FG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode, one unit
xpf1    CF    FG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four units into R_F
xpf2    CF    FG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpf3    CF    FG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpf4    CF    FG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpe1    CE    FG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four units into QF
xpe2    CE    FG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpe3    CE    FG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpe4    CE    FG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr1    CR    FG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four units into its replica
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
xpt2    t2    pbc   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.5 uA tail
xp2a1   d2    S0    t2    t2    sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp2a2   d2    S0    t2    t2    sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp2b1   o2    CX    t2    t2    sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp2b2   o2    CX    t2    t2    sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn2a1   d2    d2    n2a1  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2a2   n2a1  d2    n2a2  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2a3   n2a2  d2    n2a3  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2a4   n2a3  d2    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2b1   o2    d2    n2b1  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2b2   n2b1  d2    n2b2  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2b3   n2b2  d2    n2b3  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2b4   n2b3  d2    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2o    XN    o2    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second stage
xc2     o2    VSS   sky130_fd_pr__cap_mim_m3_1 w=39 l=39  $ dominant pole
xpxd    XG    XG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode
xpx1    CX    XG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dV/Rb into Rb
xpx2    REF   XG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the same into REF
xpx3    nxd   XG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ a third copy, taken back out of QF
xnxd    nxd   nxd   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnxm    CE    nxd   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sinks dV/Rb from CE, so QF carries VBE/R_F alone

* ===========================================================================
* QF base-current return
* ===========================================================================
xnfd    CB    CB    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ replica base current
xnfm    nfr   CB    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfrd   nfr   nfr   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfre   CE    nfr   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1:1 at QF
xpfrr   CR    nfr   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1:1 at the replica

* wire load estimate
cwpbc   pbc   VSS 30f
cwo1    o1    VSS 20f
cwpf    FG    VSS 40f
cwo2    o2    VSS 20f
cwpx    XG    VSS 30f
cwnfr   nfr   VSS 20f

.ends qc_curvature
