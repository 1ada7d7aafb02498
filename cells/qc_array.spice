* ---------------------------------------------------------------------------
* qc_array.spice: stacked PNP core, resistors, trim ladder, correction pair
* ---------------------------------------------------------------------------
* Unit PNP is sky130_fd_pr__pnp_05v5_W3p40L3p40, one instance a unit.
* Precision resistors are res_high_po 1.41 um wide. The R unit (l=45.4,
* 10.5 kOhm) builds R0, R1, R_F and Rb; the step unit (l=11.30, 2.82 kOhm)
* builds the trim segments, 7.5 mV each at REF with the correction current
* in R1, so 8 mV at VREF through the buffer's gain of 17/16.

.subckt qc_array VSS A0 A1 B0 B1 VB REF S0 S1 S2 S3 S4 RA RB BA BB CF CX CE CR CB

* ---------------------------------------------------------------------------
* Stack A, 2 units a level at 1.25 uA a unit
* ---------------------------------------------------------------------------
* 1.25 uA a unit keeps the high-injection and VAR error of 2dVBE near 1.2 %
xqa0_1 VSS VSS A0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqa0_2 VSS VSS A0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqa1_1 VSS A0  A1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqa1_2 VSS A0  A1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* ---------------------------------------------------------------------------
* Stack B, 16 units a level, 1:8 density against stack A
* ---------------------------------------------------------------------------
xqb0_1 VSS VSS B0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0_2 VSS VSS B0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0_3 VSS VSS B0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0_4 VSS VSS B0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0_5 VSS VSS B0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0_6 VSS VSS B0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0_7 VSS VSS B0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0_8 VSS VSS B0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0_9 VSS VSS B0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0_10 VSS VSS B0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0_11 VSS VSS B0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0_12 VSS VSS B0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0_13 VSS VSS B0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0_14 VSS VSS B0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0_15 VSS VSS B0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0_16 VSS VSS B0 sky130_fd_pr__pnp_05v5_W3p40L3p40

xqb1_1 VSS B0  B1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1_2 VSS B0  B1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1_3 VSS B0  B1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1_4 VSS B0  B1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1_5 VSS B0  B1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1_6 VSS B0  B1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1_7 VSS B0  B1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1_8 VSS B0  B1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1_9 VSS B0  B1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1_10 VSS B0  B1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1_11 VSS B0  B1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1_12 VSS B0  B1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1_13 VSS B0  B1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1_14 VSS B0  B1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1_15 VSS B0  B1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1_16 VSS B0  B1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* ---------------------------------------------------------------------------
* Output PNP, same density as stack A
* ---------------------------------------------------------------------------
xqo_1 VSS VSS S0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqo_2 VSS VSS S0 sky130_fd_pr__pnp_05v5_W3p40L3p40

* ---------------------------------------------------------------------------
* Base-current replicas
* ---------------------------------------------------------------------------
* QRA runs at the density of stack A and QO, QRB at the full I in 16 units
* like stack B, each fed from a copy of the R0 source. Their bases feed the
* sinks in qc_mirrors.
xqra_1 VSS BA RA sky130_fd_pr__pnp_05v5_W3p40L3p40
xqra_2 VSS BA RA sky130_fd_pr__pnp_05v5_W3p40L3p40
xqrb_1 VSS BB RB sky130_fd_pr__pnp_05v5_W3p40L3p40
xqrb_2 VSS BB RB sky130_fd_pr__pnp_05v5_W3p40L3p40
xqrb_3 VSS BB RB sky130_fd_pr__pnp_05v5_W3p40L3p40
xqrb_4 VSS BB RB sky130_fd_pr__pnp_05v5_W3p40L3p40
xqrb_5 VSS BB RB sky130_fd_pr__pnp_05v5_W3p40L3p40
xqrb_6 VSS BB RB sky130_fd_pr__pnp_05v5_W3p40L3p40
xqrb_7 VSS BB RB sky130_fd_pr__pnp_05v5_W3p40L3p40
xqrb_8 VSS BB RB sky130_fd_pr__pnp_05v5_W3p40L3p40
xqrb_9 VSS BB RB sky130_fd_pr__pnp_05v5_W3p40L3p40
xqrb_10 VSS BB RB sky130_fd_pr__pnp_05v5_W3p40L3p40
xqrb_11 VSS BB RB sky130_fd_pr__pnp_05v5_W3p40L3p40
xqrb_12 VSS BB RB sky130_fd_pr__pnp_05v5_W3p40L3p40
xqrb_13 VSS BB RB sky130_fd_pr__pnp_05v5_W3p40L3p40
xqrb_14 VSS BB RB sky130_fd_pr__pnp_05v5_W3p40L3p40
xqrb_15 VSS BB RB sky130_fd_pr__pnp_05v5_W3p40L3p40
xqrb_16 VSS BB RB sky130_fd_pr__pnp_05v5_W3p40L3p40

* ---------------------------------------------------------------------------
* R0, 4 R units, 43 kOhm
* ---------------------------------------------------------------------------
* R0 = 2dVBE / I = 107.5 mV / 2.5 uA
xr0_1 VB   r0_1 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xr0_2 r0_1 r0_2 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xr0_3 r0_2 r0_3 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xr0_4 r0_3 B1   VSS sky130_fd_pr__res_high_po w=1.41 l=45.4

* ---------------------------------------------------------------------------
* R1, 14 R units and one trim-target unit
* ---------------------------------------------------------------------------
xr1_1 REF r1_1 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xr1_2 r1_1 r1_2 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xr1_3 r1_2 r1_3 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xr1_4 r1_3 r1_4 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xr1_5 r1_4 r1_5 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xr1_6 r1_5 r1_6 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xr1_7 r1_6 r1_7 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xr1_8 r1_7 r1_8 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xr1_9 r1_8 r1_9 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xr1_10 r1_9 r1_10 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xr1_11 r1_10 r1_11 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xr1_12 r1_11 r1_12 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xr1_13 r1_12 r1_13 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
* Sets code 1000 on the least-TC V(REF) at tt, 1.1665 V at 27 C, 3.3 V
xr1_14 r1_13 r1_14 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xr1_adj r1_14 S4 VSS sky130_fd_pr__res_high_po w=1.41 l=35.48

* ---------------------------------------------------------------------------
* Trim segments, step units of 2.82 kOhm
* ---------------------------------------------------------------------------
* S4 to S3 is 8 steps (TRIM3), S3 to S2 4 (TRIM2), S2 to S1 2 (TRIM1) and
* S1 to S0 1 (TRIM0).
xs3_1 S4 s3_1 VSS sky130_fd_pr__res_high_po w=1.41 l=11.30
xs3_2 s3_1 s3_2 VSS sky130_fd_pr__res_high_po w=1.41 l=11.30
xs3_3 s3_2 s3_3 VSS sky130_fd_pr__res_high_po w=1.41 l=11.30
xs3_4 s3_3 s3_4 VSS sky130_fd_pr__res_high_po w=1.41 l=11.30
xs3_5 s3_4 s3_5 VSS sky130_fd_pr__res_high_po w=1.41 l=11.30
xs3_6 s3_5 s3_6 VSS sky130_fd_pr__res_high_po w=1.41 l=11.30
xs3_7 s3_6 s3_7 VSS sky130_fd_pr__res_high_po w=1.41 l=11.30
xs3_8 s3_7 S3 VSS sky130_fd_pr__res_high_po w=1.41 l=11.30
xs2_1 S3 s2_1 VSS sky130_fd_pr__res_high_po w=1.41 l=11.30
xs2_2 s2_1 s2_2 VSS sky130_fd_pr__res_high_po w=1.41 l=11.30
xs2_3 s2_2 s2_3 VSS sky130_fd_pr__res_high_po w=1.41 l=11.30
xs2_4 s2_3 S2 VSS sky130_fd_pr__res_high_po w=1.41 l=11.30
xs1_1 S2 s1_1 VSS sky130_fd_pr__res_high_po w=1.41 l=11.30
xs1_2 s1_1 S1 VSS sky130_fd_pr__res_high_po w=1.41 l=11.30
xs0_1 S1 S0 VSS sky130_fd_pr__res_high_po w=1.41 l=11.30

* ---------------------------------------------------------------------------
* Curvature correction
* ---------------------------------------------------------------------------
* QF runs at VBE/R_F and QO at the PTAT current, so dV = V(S0) - V(CE) holds
* VT ln(T/T0) beyond its linear part. Rb carries dV/Rb, and a copy of it
* enters REF. QFR is QF's base-current replica.
xqf_1  VSS VSS CE sky130_fd_pr__pnp_05v5_W3p40L3p40
xqf_2  VSS VSS CE sky130_fd_pr__pnp_05v5_W3p40L3p40
xqfr_1 VSS CB  CR sky130_fd_pr__pnp_05v5_W3p40L3p40
xqfr_2 VSS CB  CR sky130_fd_pr__pnp_05v5_W3p40L3p40

* R_F, 43 R units, the same kind as R0
xrf_1 CF rf_1 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_2 rf_1 rf_2 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_3 rf_2 rf_3 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_4 rf_3 rf_4 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_5 rf_4 rf_5 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_6 rf_5 rf_6 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_7 rf_6 rf_7 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_8 rf_7 rf_8 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_9 rf_8 rf_9 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_10 rf_9 rf_10 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_11 rf_10 rf_11 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_12 rf_11 rf_12 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_13 rf_12 rf_13 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_14 rf_13 rf_14 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_15 rf_14 rf_15 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_16 rf_15 rf_16 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_17 rf_16 rf_17 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_18 rf_17 rf_18 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_19 rf_18 rf_19 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_20 rf_19 rf_20 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_21 rf_20 rf_21 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_22 rf_21 rf_22 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_23 rf_22 rf_23 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_24 rf_23 rf_24 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_25 rf_24 rf_25 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_26 rf_25 rf_26 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_27 rf_26 rf_27 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_28 rf_27 rf_28 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_29 rf_28 rf_29 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_30 rf_29 rf_30 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_31 rf_30 rf_31 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_32 rf_31 rf_32 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_33 rf_32 rf_33 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_34 rf_33 rf_34 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_35 rf_34 rf_35 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_36 rf_35 rf_36 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_37 rf_36 rf_37 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_38 rf_37 rf_38 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_39 rf_38 rf_39 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_40 rf_39 rf_40 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_41 rf_40 rf_41 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_42 rf_41 rf_42 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrf_43 rf_42 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=45.4

* Rb, 14 R units, the same kind as R1
xrb_1 CX rb_1 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrb_2 rb_1 rb_2 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrb_3 rb_2 rb_3 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrb_4 rb_3 rb_4 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrb_5 rb_4 rb_5 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrb_6 rb_5 rb_6 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrb_7 rb_6 rb_7 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrb_8 rb_7 rb_8 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrb_9 rb_8 rb_9 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrb_10 rb_9 rb_10 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrb_11 rb_10 rb_11 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrb_12 rb_11 rb_12 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrb_13 rb_12 rb_13 VSS sky130_fd_pr__res_high_po w=1.41 l=45.4
xrb_14 rb_13 CE VSS sky130_fd_pr__res_high_po w=1.41 l=45.4

.ends qc_array
