* ---------------------------------------------------------------------------
* qc_mirrors.spice: cascode PMOS sources and base-current returns
* ---------------------------------------------------------------------------

.subckt qc_mirrors VDD VSS PG A0 A1 VB B0 B1 REF S0 RA RB BA BB

* ---------------------------------------------------------------------------
* Matched sources, I = 2.5 uA each
* ---------------------------------------------------------------------------
* Every source runs at gm/ID 5 and W/L 16/18. Cascodes are w=16 l=1, near
* gm/ID 17, so their VSG stays low. Note that the l=2 bin of the kit's
* pfet_g5v0d10v5 must be avoided here: at ss, -40 C its impact-ionisation
* current is 4 % of the drain current at a VSD of 2 V, against 1e-9 for l=1.
* L cannot pass 20 um in the kit's models, so each source is a series pair.

* R0, output-branch and stack-A top sources
* The R0 to output ratio sets the output current, and its Vth part scales
* with gm/ID, which falls as the PTAT current rises, so its error at VREF is
* nearly constant and the trim turns it into tilt. Four times the gate area
* halves it. The A1 source takes the same pair as the R0 source, because
* their ratio enters 2dVBE and a pair of another length misses by 0.8 %.
xms_vb1  ns_vb1  PG VDD     VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=18 nf=2 ad=4.64 as=9.28 pd=32.6 ps=65.2  $ 4x area, reference of the ratios, two fingers of w=16
xms_vb2  ns_vb   PG ns_vb1  VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=18 nf=2 ad=4.64 as=9.28 pd=32.6 ps=65.2
xms_ref1 ns_ref1 PG VDD     VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=18 nf=2 ad=4.64 as=9.28 pd=32.6 ps=65.2  $ 4x area, 0.27 % sigma against R0 at 27 C, two fingers of w=16
xms_ref2 ns_ref  PG ns_ref1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=18 nf=2 ad=4.64 as=9.28 pd=32.6 ps=65.2
xms_a11  ns_a11  PG VDD     VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=18 nf=2 ad=4.64 as=9.28 pd=32.6 ps=65.2  $ same pair as the R0 source, 0.27 % sigma against it, two fingers of w=16
xms_a12  ns_a1   PG ns_a11  VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=18 nf=2 ad=4.64 as=9.28 pd=32.6 ps=65.2

* Lower stack sources
* A0 against B0 sets the lower level's 1:8, so these two match each other
* and need less area than the pairs above.
xms_a01  ns_a01  PG VDD     VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=9 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ gm/ID 5, 0.44 % sigma against R0 at 27 C
xms_a02  ns_a0   PG ns_a01  VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=9 ad=4.64 as=4.64 pd=32.6 ps=32.6
xms_b01  ns_b01  PG VDD     VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=9 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ gm/ID 5, 0.41 % sigma against R0 at 27 C
xms_b02  ns_b0   PG ns_b01  VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=9 ad=4.64 as=4.64 pd=32.6 ps=32.6

xmc_a0  A0  PC ns_a0  VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ gm/ID 17, low VSG
xmc_a1  A1  PC ns_a1  VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ gm/ID 17, low VSG
xmc_b0  B0  PC ns_b0  VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ gm/ID 17, low VSG
xmc_vb  VB  PC ns_vb  VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ gm/ID 17, low VSG
xmc_ref REF PC ns_ref VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ gm/ID 17, low VSG

* ---------------------------------------------------------------------------
* Replica sources
* ---------------------------------------------------------------------------
* Each replica copies its stack with the R0 source's own pair, because a
* narrow or single device of another geometry carries 6 to 24 % more at sf,
* -40 C, and the returns then over-compensate by a beta-dependent share.
xms_ra1  ns_ra1  PG VDD     VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=18 nf=2 ad=4.64 as=9.28 pd=32.6 ps=65.2  $ R0 source's pair, I, two fingers of w=16
xms_ra2  ns_ra   PG ns_ra1  VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=18 nf=2 ad=4.64 as=9.28 pd=32.6 ps=65.2
xms_rb1  ns_rb1  PG VDD     VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=18 nf=2 ad=4.64 as=9.28 pd=32.6 ps=65.2  $ R0 source's pair, I into 16 units, two fingers of w=16
xms_rb2  ns_rb   PG ns_rb1  VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=18 nf=2 ad=4.64 as=9.28 pd=32.6 ps=65.2
xmc_ra  RA PC ns_ra VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ gm/ID 17, low VSG
xmc_rb  RB PC ns_rb VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ gm/ID 17, low VSG

* ---------------------------------------------------------------------------
* Cascode bias
* ---------------------------------------------------------------------------
* PC sits one weak-diode VSG below VDD, so every source keeps about 0.5 V of
* VSD at any supply. The diode runs at 4 times the sources' current density.
xmb_src nb_1 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=18 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ I/2 copy
xmb_nd  nb_1 nb_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6    $ gm/ID 8
xmb_nm  PC   nb_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6    $ gm/ID 8
xmb_pd  PC   PC   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=18 ad=0.58 as=0.58 pd=4.6 ps=4.6   $ gm/ID 3, sets source VSD

* ---------------------------------------------------------------------------
* Stack A base-current return
* ---------------------------------------------------------------------------
* The QRA base current is returned 1:1 at A1, S0 and RA, each below any
* resistor. Every mirror device is cascoded so that all of them see the same
* VDS at any supply. The NMOS cascode takes its gate from the replica emitter
* RA, one VEB above BA, which puts the copy's drain near the diode's VGS.
xna_d  BA   BA   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ weak inversion, long L for matching
xna_m  nna  BA   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
xna_c  npa  RA   nna  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6    $ cascode, VGS near one VEB
xpa_d  spa_d npa VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpa_dc npa  PC   spa_d VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6   $ w=2 l=2 bin has 100 % impact-ionisation current at 3.5 V
xpa_a1 spa_1 npa VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ unit copy, 1 % match at 40 um2
xpa_ac A1   PC   spa_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xpa_s0 spa_2 npa VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpa_sc S0   PC   spa_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xpa_ra spa_3 npa VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpa_rc RA   PC   spa_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6

* ---------------------------------------------------------------------------
* Stack B base-current return
* ---------------------------------------------------------------------------
* QRB carries the full I at stack B's density, so B1 and RB take one copy
* each, as stack A's return does.
xnb_d  BB   BB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ weak inversion, long L for matching
xnb_m  nnb  BB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnb_c  npb  RB   nnb  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6    $ cascode, VGS near one VEB
xpb_d  spb_d npb VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpb_dc npb  PC   spb_d VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xpb_b1  spb_1 npb VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ unit copy
xpb_c1  B1   PC   spb_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xpb_rb spb_2 npb VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpb_rc RB   PC   spb_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6

* ---------------------------------------------------------------------------
* Wire load estimate
* ---------------------------------------------------------------------------
* Estimated routing of the gate buses and return lines, not extracted
cw_pg  PG  VSS 50f
cw_pc  PC  VSS 40f
cw_npa npa VSS 20f
cw_npb npb VSS 20f

.ends qc_mirrors
