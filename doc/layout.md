# qc_array layout

qc_array is the drawn core of quellcurve: the 60 substrate PNPs of the two stacks, the output device, the base-current replicas and the curvature correction's pair, with R0, R1, the trim segments, R_F and Rb. scripts/layout_array.py draws it with gdstk into build/gds/qc_array.gds (`make layout`, which also renders doc/qc_array_layout.png), and `make extract` writes the extracted netlist build/extracted/qc_array.spice through `signoff extract`. The kit's PNP cell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 is read from the kit's GDS at build time and is never copied into the repository.

![qc_array](qc_array_layout.png)

## 1. Size and sign-off

The figures below are read from build/gds/qc_array.gds as `make gds` draws it and from `signoff sim signoff/qc_array.toml array_ratio` (the row array_ratio) at commit a9011b2, and from the capacitance-only extraction that `signoff sim signoff/quellcurve.toml` made of the same geometry at commit 03ceb98. The layout script draws the geometry of commit e35a383 at both. DRC and LVS are those of `signoff run signoff/qc_array.toml` in the CI run at commit c7c0758, on the same geometry.

| Item | Value |
|---|---|
| Bounding box | 119.28 x 123.41 um |
| Area (signoff, qc_array.area_um2) | 14,721 um2, 0.0147 mm2 |
| PNP array with dummy ring | 77.54 x 51.78 um, 12 x 8 cells at 6.44 um |
| R unit row (R0, R1) | 21 strips at 1.89 um, 45.4 um bodies |
| Step row | 17 strips at 1.89 um, 11.30 um bodies |
| Correction row (R_F, Rb) | 59 strips at 1.89 um, 45.4 um bodies |
| Extracted wiring capacitance, sum of the capacitors of the extraction | 717 fF |
| DRC, KLayout deck and Magic full rules | clean |
| LVS, Magic and netgen against cells/qc_array.spice | match |
| array_ratio row, R1/R0 of the drawn core against the schematic strips, with wire resistance | 0.026 to 0.031 % (max 0.05 %) at tt, ss and ff |

The PNP array sits at the lower left, the R unit row to its right with the step row under it, and the correction row above both.

## 2. Ports

Every port is labelled in the top cell. Nets of the PNP array carry their label on the left met3 bus, and resistor nets on the met1 head pad where they leave.

| Port | Layer | Place |
|---|---|---|
| VSS | met1 | Rail on the collector rings of the bottom dummy row |
| A0, A1, B0, B1, S0, RA, RB, BA, BB, CE, CR, CB | met3 | Left bus over the dummy column |
| REF | met1 | Top head of the first R1 strip |
| VB | met1 | Bottom head of the first R0 strip (far end of the row) |
| S4 | met1 | Bottom head of the R1 adjustment strip |
| S3, S2, S1 | met1 | Joins of the step row after 8, 12 and 14 steps |
| CF | met1 | Top head of the first R_F strip (right end of the correction row) |
| CX | met1 | Bottom head of the first Rb strip |

## 3. PNP array

The 60 active units sit in a grid of 6 rows and 10 columns inside a full ring of 36 dummy units. The cells are placed at a pitch of 6.44 um, so the collector rings of neighbours overlap and form one li1 and p-tap grid on VSS. Every dummy has its emitter, base and collector joined in li1 and is dropped by LVS.

The placement is listed below, row 5 at the top and column 0 at the left. Each group is point-symmetric about the centre of the grid (the corner between rows 2 and 3 and columns 4 and 5), so every group's centroid is that centre. Stack A takes the four centre sites, and QO, QF and the stack-A and correction replicas the sites next to it.

| Row | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| 5 | QRB | QB1 | QRB | QB0 | QB1 | QRB | QB0 | QB1 | QRB | QB0 |
| 4 | QB0 | QB1 | QB0 | QRB | QB1 | QB0 | QB1 | QRB | QB0 | QB1 |
| 3 | QRB | QB0 | QRA | QF | QA1 | QA0 | QO | QFR | QB1 | QRB |
| 2 | QRB | QB1 | QFR | QO | QA0 | QA1 | QF | QRA | QB0 | QRB |
| 1 | QB1 | QB0 | QRB | QB1 | QB0 | QB1 | QRB | QB0 | QB1 | QB0 |
| 0 | QB0 | QRB | QB1 | QB0 | QRB | QB1 | QB0 | QRB | QB1 | QRB |

The terminals of each group are as follows.

| Group | Units | Emitter | Base |
|---|---|---|---|
| QA0 | 2 | A0 | VSS |
| QA1 | 2 | A1 | A0 |
| QO | 2 | S0 | VSS |
| QB0, QB1 | 16 + 16 | B0, B1 | VSS, B0 |
| QRA | 2 | RA | BA |
| QRB | 16 | RB | BB |
| QF | 2 | CE | VSS |
| QFR | 2 | CR | CB |

Routing uses the cell's own metal only where it belongs to the terminal. A via1 lands on the emitter's met1 square, or on a met1 stub from it where the net's track lies beyond the square, and a base that is not on VSS is brought up by a met1 strip with mcons over one leg of the inner li1 ring. A base on VSS is joined to the collector ring by a li1 bridge. Each row carries horizontal met2 tracks (0.28 um wide, 0.44 um pitch) across the full width, one for each net in the row: B0, B1, RB and BB in rows 0, 1, 4 and 5, and all twelve nets in rows 2 and 3. The tracks end on vertical met3 buses (0.4 um wide, 0.7 um pitch) at both sides of the array. The lower half of the routing is drawn once and turned by 180 degrees about the array centre, so the wiring is point-symmetric as the devices are.

## 4. Resistors

Every resistor is a res_high_po strip 1.41 um wide, drawn from the kit's layers as Magic's technology file defines the xhrpoly type. RPM, PSDM and NPC run unbroken along each row, and the bodies are 0.48 um apart as in the kit's own generator. Strips are joined in series at alternate ends. Neighbouring strips are joined by a met1 bar across their head pads, and a join that skips over a strip of the other chain runs in a met1 lane just beyond the heads. The chains that are skipped over (R0 and Rb) are joined in met2 over the head pads. Each row ends in a dummy strip at both sides, strapped end to end and tied to VSS, so LVS drops it.

The R unit row holds, from the left, the strips below. R0's four strips sit at units 2, 6, 11 and 15, whose centroid is the centre of the 18 units, as is the centroid of R1's units.

| Strip | Role | Length |
|---|---|---|
| 0 | Dummy | 45.4 um |
| 1, 2, 4 to 6, 8 to 11, 13 to 15, 17, 18 | R1 units 1 to 14, REF at strip 1 | 45.4 um |
| 3, 7, 12, 16 | R0, from VB at strip 16 to B1 at strip 3 | 45.4 um |
| 19 | R1 adjustment strip, S4 at its bottom head | 35.48 um |
| 20 | Dummy | 45.4 um |

The step row lies under strips 4 to 20. Its first strip T1, under the adjustment strip, starts at S4, and the chain runs leftwards to T15, whose bottom head is S0. The step strips are 11.30 um long, so that a step carries 7.5 mV at REF with the correction current in R1, and 8 mV at the VREF pin through a buffer gain of 17/16.

| Strips | Segment | Steps |
|---|---|---|
| T1 to T8 | S4 to S3 | 8 |
| T9 to T12 | S3 to S2 | 4 |
| T13, T14 | S2 to S1 | 2 |
| T15 | S1 to S0 | 1 |

The correction row holds 57 R units between its dummies. Rb takes units 3, 7 and every fourth unit up to 55, whose centroid is the row's centre, and runs from CX at unit 55 to CE at unit 3. R_F takes the other 43 units and runs from CF at unit 57 to VSS at unit 1. CE leaves the last Rb strip in met3 to the left CE bus. VSS reaches the row's left end and its dummies through a met2 rail above the R unit row, which is tied by via1 and met1 to a met1 rail on the collector rings of the top dummy row.

B1 leaves the last R0 strip in a met2 run 1.85 um wide under the bottom VSS rail to the right B1 bus. S4 reaches T1 in met2, and S0 leaves T15 in met3 under the step row for the right S0 bus.

## 5. Wire resistance

The metal in series with R0 and R1 must stay below 0.05 % of each, with equal metal per unit in both. array_ratio is judged on the rc extraction of the drawn core (parasitics = "rc" in signoff/qc_array.toml), which includes the metal between the ports and the strips, and reads 0.026 to 0.031 %. The layout script prints its own figure from its geometry, with the kit's sheet and contact resistances from $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech.

| Layer or cut | Value |
|---|---|
| met1, met2 | 0.125 Ohm/sq |
| met3 | 0.047 Ohm/sq |
| mcon | 9.3 Ohm each |
| via1 | 4.5 Ohm each |
| via2 | 3.41 Ohm each |

The licon slots and the poly heads belong to the device, whose model carries the head resistance, so they are not counted. The script's figures are listed below.

| Path | Metal | Share |
|---|---|---|
| R0, VB to the QB1 emitters (heads, met2 joins, B1 feed and spread) | 17.9 Ohm | 0.043 % of 4 units |
| R1, REF to S4 (heads, met1 joins and lanes) | 24.1 Ohm | 0.015 % of 15 strips |
| Difference per unit, the shift of R1/R0 | 2.9 Ohm | 0.027 % |

The heads are equal per unit in R0 and R1 and drop out of the ratio. What remains unequal is R0's longer met2 joins and the B1 feed, which lower R1/R0, as the rc extraction shows.

## 6. Verification

The drawn block has its own configuration, signoff/qc_array.toml (kind analog, corners tt_027C_3v30, ss_n40C_3v00 and ff_125C_5v50), which runs DRC, LVS, extraction and one row. The row array_ratio drives the extracted core from 2.5 uA bench sources through R0 (VB to B1) and R1 (REF to S4), with the PNP and correction nets held at ground, and compares R1/R0 with the same strips placed in the bench from the schematic's lengths. The limit is the 0.05 % wire budget.

signoff/quellcurve.toml gives qc_array its layout with parasitics = "c", so every row of the whole circuit simulates the extracted core with its wiring capacitance. Capacitance cannot move a DC point, so every DC row on that extraction (the trimmed drift, the untrimmed VREF, 2dVBE, the least-TC V(REF)) equals the schematic's. `signoff sim signoff/quellcurve.toml trim --corner tt_027C_3v30 --samples 0` gave the same figures on the extracted core as with --schematic at commit f748c9a. The nets r0_1 and r1_1 are labelled with their schematic names, so that a bench can probe them on the extracted core as on the schematic.

The planted fault tests/faults/r0_head_in_r1_chain.patch draws every met1 join at the top of a resistor row at the head pads, straight across the heads of the other chain's strips, which ties two R0 strips into R1's chain and Rb's strips into R_F's. `signoff run signoff/qc_array.toml` rebuilds the layout with `make layout` and catches it in array_ratio. The patch applied with `patch -F0 -p1` to a copy of commit a9011b2 and run through `signoff sim signoff/qc_array.toml array_ratio` gave 68.7 % against 0.05 % at every corner, and LVS fails on it too.
