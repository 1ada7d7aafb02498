* ---------------------------------------------------------------------------
* qc_trim.spice: trim pin inverters and segment switches
* ---------------------------------------------------------------------------
* A TRIM bit at 1 opens its switch and puts the segment in R1, so VREF rises
* with the code. A floating pin is pulled to 0, which shorts its segment.

.subckt qc_trim VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 S0 S1 S2 S3 S4

* ---------------------------------------------------------------------------
* Input inverters
* ---------------------------------------------------------------------------
* Both devices at about equal strength put the threshold near VDD/2, so a
* pin reads 0 below 0.3 VDD and 1 above 0.7 VDD.
xpi0 g0 TRIM0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ 2.5x the NMOS for mobility
xni0 g0 TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=0.5 ad=0.23 as=0.23 pd=2.2 ps=2.2
xpi1 g1 TRIM1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ 2.5x the NMOS for mobility
xni1 g1 TRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=0.5 ad=0.23 as=0.23 pd=2.2 ps=2.2
xpi2 g2 TRIM2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ 2.5x the NMOS for mobility
xni2 g2 TRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=0.5 ad=0.23 as=0.23 pd=2.2 ps=2.2
xpi3 g3 TRIM3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ 2.5x the NMOS for mobility
xni3 g3 TRIM3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=0.5 ad=0.23 as=0.23 pd=2.2 ps=2.2

* ---------------------------------------------------------------------------
* Weak pull-downs
* ---------------------------------------------------------------------------
* Three long devices in series draw well under 1 uA from a pin held high.
xnp0_1 TRIM0 VDD np0_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnp0_2 np0_1 VDD np0_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnp0_3 np0_2 VDD VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnp1_1 TRIM1 VDD np1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnp1_2 np1_1 VDD np1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnp1_3 np1_2 VDD VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnp2_1 TRIM2 VDD np2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnp2_2 np2_1 VDD np2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnp2_3 np2_2 VDD VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnp3_1 TRIM3 VDD np3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnp3_2 np3_1 VDD np3_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnp3_3 np3_2 VDD VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4

* ---------------------------------------------------------------------------
* Segment switches
* ---------------------------------------------------------------------------
* About 90 Ohm on at 3.0 V, so the drift of a closed switch moves VREF by
* well under 0.3 mV. TRIM3 shorts the 8-step segment and TRIM0 the 1-step.
xsw0 S1 g0 S0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=2.9 as=4.35 pd=25.8 ps=29.2  $ 1 step
xsw1 S2 g1 S1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=2.9 as=4.35 pd=25.8 ps=29.2  $ 2 steps
xsw2 S3 g2 S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=2.9 as=4.35 pd=25.8 ps=29.2  $ 4 steps
xsw3 S4 g3 S3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=2.9 as=4.35 pd=25.8 ps=29.2  $ 8 steps

.ends qc_trim
