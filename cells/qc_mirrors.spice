* ---------------------------------------------------------------------------
* qc_mirrors.spice: cascode PMOS sources and base-current returns
* ---------------------------------------------------------------------------

.subckt qc_mirrors VDD VSS PG A0 A1 VB B0 B1 REF S0 RA RB BA BB

* ---------------------------------------------------------------------------
* Matched sources, I = 2.5 uA each
* ---------------------------------------------------------------------------
* w=16 l=18 puts each source at gm/ID 5 with 290 um2 of gate, for 0.35 %
* current sigma. Cascodes w=16 l=2 sit near gm/ID 14 so their VSG stays low.
xms_a0  ns_a0  PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=18 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ gm/ID 5, 0.35 % sigma
xms_a1  ns_a1  PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=18 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ gm/ID 5, 0.35 % sigma
xms_b0  ns_b0  PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=18 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ gm/ID 5, 0.35 % sigma
xms_vb  ns_vb  PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=18 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ gm/ID 5, 0.35 % sigma
xms_ref ns_ref PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=18 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ gm/ID 5, 0.35 % sigma

xmc_a0  A0  PC ns_a0  VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ gm/ID 14, low VSG
xmc_a1  A1  PC ns_a1  VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ gm/ID 14, low VSG
xmc_b0  B0  PC ns_b0  VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ gm/ID 14, low VSG
xmc_vb  VB  PC ns_vb  VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ gm/ID 14, low VSG
xmc_ref REF PC ns_ref VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ gm/ID 14, low VSG

* ---------------------------------------------------------------------------
* Replica sources
* ---------------------------------------------------------------------------
* Only the base current of the replicas is used, so their sources need not
* match the stacks closely. RB carries I/8 from one eighth of the width.
xms_ra ns_ra PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=18 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ I, gm/ID 5
xms_rb ns_rb PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=18 ad=0.58 as=0.58 pd=4.6 ps=4.6      $ I/8
xmc_ra RA PC ns_ra VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6     $ gm/ID 14
xmc_rb RB PC ns_rb VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6        $ gm/ID 14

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
* resistor. Long channels keep the copies within 1 % across the VDS spread.
xna_d  BA  BA  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ replica base current
xna_m  npa BA  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpa_d  npa npa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpa_a1 A1  npa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpa_s0 S0  npa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpa_ra RA  npa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6

* ---------------------------------------------------------------------------
* Stack B base-current return
* ---------------------------------------------------------------------------
* QRB runs at I/8, so B1 takes 8 copies of its base current and RB one.
xnb_d  BB  BB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ replica base current
xnb_m  npb BB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpb_d  npb npb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpb_b1_1 B1 npb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpb_b1_2 B1 npb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpb_b1_3 B1 npb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpb_b1_4 B1 npb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpb_b1_5 B1 npb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpb_b1_6 B1 npb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpb_b1_7 B1 npb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpb_b1_8 B1 npb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpb_rb RB  npb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6

* ---------------------------------------------------------------------------
* Wire load estimate
* ---------------------------------------------------------------------------
* Estimated routing of the gate buses and return lines, not extracted
cw_pg  PG  VSS 50f
cw_pc  PC  VSS 40f
cw_npa npa VSS 20f
cw_npb npb VSS 20f

.ends qc_mirrors
