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
* The gates sit on S0, one VBE above VSS, so each pull-down draws a few nA
* whatever the supply. With the gates on VDD a pin held high drew 5.2 uA at
* 5.5 V. Before the core runs S0 is low, but the code only matters once it does.
xnp0 TRIM0 S0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ near threshold, 1 to 50 nA
xnp1 TRIM1 S0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnp2 TRIM2 S0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnp3 TRIM3 S0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6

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
