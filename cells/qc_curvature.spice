* ---------------------------------------------------------------------------
* qc_curvature.spice: amplifiers of the VT ln(T/T0) correction
* ---------------------------------------------------------------------------
.subckt qc_curvature VDD VSS IBC S0 REF CF CX CE CR CB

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
* only, so the pair is small.
xpt1    t1    pbc   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.5 uA tail
xp1a    d1    S0    t1    t1    sky130_fd_pr__pfet_g5v0d10v5 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1b    o1    CF    t1    t1    sky130_fd_pr__pfet_g5v0d10v5 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1a    d1    d1    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1b    o1    d1    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1o    pf    o1    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ second stage
xc1     o1    VSS   sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ dominant pole

* output bus, unit w=2 l=20
xpfd    pf    pf    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode, one unit
xpf1    CF    pf    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four units into R_F
xpf2    CF    pf    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpf3    CF    pf    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpf4    CF    pf    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpe1    CE    pf    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four units into QF
xpe2    CE    pf    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpe3    CE    pf    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpe4    CE    pf    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr1    CR    pf    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four units into its replica
xpr2    CR    pf    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr3    CR    pf    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr4    CR    pf    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ===========================================================================
* dV/Rb loop
* ===========================================================================
* Forces CX, the top of Rb, to V(S0), so Rb carries dV/Rb into QF's emitter,
* and a copy carries the same into REF. The offset reaches VREF times R1/Rb.
xpt2    t2    pbc   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.5 uA tail
xp2a    d2    S0    t2    t2    sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp2b    o2    CX    t2    t2    sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn2a    d2    d2    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2b    o2    d2    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2o    px    o2    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ second stage
xc2     o2    VSS   sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ dominant pole
xpxd    px    px    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode
xpx1    CX    px    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dV/Rb into Rb
xpx2    REF   px    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the same into REF
xpx3    nxd   px    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ a third copy, taken back out of QF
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
cwpf    pf    VSS 40f
cwo2    o2    VSS 20f
cwpx    px    VSS 30f
cwnfr   nfr   VSS 20f

.ends qc_curvature
