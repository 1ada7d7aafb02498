# qc_array layout

qc_array is the drawn core of quellcurve: the 42 substrate PNPs of the two stacks, the output device and the base-current replicas, R0, R1 and the trim segments. scripts/layout_array.py draws it with gdstk into build/gds/qc_array.gds (`make layout`, which also renders doc/qc_array_layout.png), and `make extract` writes the capacitance-only netlist build/extracted/qc_array.spice through `signoff extract`. The kit's PNP cell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 is read from the kit's GDS at build time and is never copied into the repository.

![qc_array](qc_array_layout.png)

## 1. Size and sign-off

The figures below are read from the drawn GDS and from `signoff run signoff/qc_array.toml`.

| Item | Value |
|---|---|
| Bounding box | 105.59 x 71.62 um |
| Area (signoff, qc_array.area_um2) | 7,566 um2, 0.0076 mm2 |
| PNP array with dummy ring | 58.22 x 51.78 um, 9 x 8 cells at 6.44 um |
| R unit row | 24 strips at 1.89 um, 45.4 um bodies |
| Step row | 17 strips at 1.89 um, 12.69 um bodies |
| Extracted wiring capacitance (qc_array.wiring_fF) | 348 fF |
| DRC, KLayout deck and Magic full rules | clean |
| LVS, Magic and netgen against cells/qc_array.spice | match |
| array_ratio row, R1/R0 of the drawn core against the schematic strips | below 1e-10 % (max 0.05 %) at tt, ss and ff |

The core is smaller than the 130 x 70 um of the architecture estimate, because the step row sits under the R unit row and the PNP buses run over the dummy columns.

## 2. Ports

Every port is labelled in the top cell. Nets of the PNP array carry their label on the left met3 bus, and resistor nets on the met1 head pad or join where they leave.

| Port | Layer | Place |
|---|---|---|
| VSS | met1 | Rail on the collector rings of the bottom dummy row |
| A0, A1, B0, B1, S0, RA, RB, BA, BB | met3 | Left bus over the dummy column |
| REF | met1 | Bottom head of the first R1 strip |
| VB | met1 | Bottom head of the first R0 strip (far end of the row) |
| S4 | met1 | Bottom head of the R1 adjustment strip |
| S3, S2, S1 | met1 | Top joins of the step row after 8, 12 and 14 steps |

## 3. PNP array

The 42 active units sit in a grid of 6 rows and 7 columns inside a full ring of 30 dummy units. The cells are placed at a pitch of 6.44 um, so the collector rings of neighbours overlap and form one li1 and p-tap grid on VSS. Every dummy has its emitter, base and collector joined in li1 and is dropped by LVS.

The placement is listed below, row 5 at the top and column 0 at the left. Each group is point-symmetric about the centre of the grid (between rows 2 and 3, column 3), so every group's centroid is that centre.

| Row | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| 5 | QB0 | QB1 | QB0 | QB1 | QB0 | QB1 | QB0 |
| 4 | QB1 | QB0 | QB1 | QB0 | QB1 | QB0 | QB1 |
| 3 | QRB | QB1 | QO | QA0 | QA1 | QB0 | QRA |
| 2 | QRA | QB0 | QA1 | QA0 | QO | QB1 | QRB |
| 1 | QB1 | QB0 | QB1 | QB0 | QB1 | QB0 | QB1 |
| 0 | QB0 | QB1 | QB0 | QB1 | QB0 | QB1 | QB0 |

The terminals of each group are as follows.

| Group | Units | Emitter | Base | Placement |
|---|---|---|---|---|
| QA0 | 2 | A0 | VSS | Centre column, rows 2 and 3 |
| QA1 | 2 | A1 | A0 | Next to QA0 |
| QO | 2 | S0 | VSS | Next to QA0, opposite QA1 |
| QB0, QB1 | 16 + 16 | B0, B1 | VSS, B0 | Remaining inner sites |
| QRA, QRB | 2 + 2 | RA, RB | BA, BB | Array ends, columns 0 and 6 |

Routing uses the cell's own metal only where it belongs to the terminal. A via1 lands on the emitter's met1 square, and a base that is not on VSS is brought up by a met1 strip with mcons over one leg of the inner li1 ring. A base on VSS is joined to the collector ring by a li1 bridge. Each row carries horizontal met2 tracks (0.28 um wide, 0.44 um pitch) across the full width, one for each net in the row: B0 and B1 in rows 0, 1, 4 and 5, and all nine nets in rows 2 and 3. The tracks end on vertical met3 buses (0.4 um wide, 0.7 um pitch) over the left and the right dummy column. The lower half of the routing is drawn once and turned by 180 degrees about the array centre, so the wiring is point-symmetric as the devices are.

## 4. Resistors

Every resistor is a res_high_po strip 1.41 um wide, drawn from the kit's layers as Magic's technology file defines the xhrpoly type. RPM, PSDM and NPC run unbroken along each row, and the bodies are 0.48 um apart as in the kit's own generator.

The R unit row holds, from the left, the strips below. R0's four strips sit at units 2, 7, 13 and 18, whose centroid is the row's centre (unit 10), as is the centroid of R1's units.

| Strip | Role | Length |
|---|---|---|
| 0 | Dummy, both heads on VSS | 45.4 um |
| 1, 2, 4 to 7, 9 to 13, 15 to 18, 20, 21 | R1 units 1 to 17, REF at strip 1 | 45.4 um |
| 3, 8, 14, 19 | R0, from VB at strip 19 to B1 at strip 3 | 45.4 um |
| 22 | R1 adjustment strip, S4 at its bottom head | 29.88 um |
| 23 | Dummy, both heads on VSS | 45.4 um |

The step row lies under strips 7 to 23. Its first strip T1, under the adjustment strip, starts at S4, and the chain runs leftwards to T15, whose bottom head is S0.

| Strips | Segment | Steps |
|---|---|---|
| T1 to T8 | S4 to S3 | 8 |
| T9 to T12 | S3 to S2 | 4 |
| T13, T14 | S2 to S1 | 2 |
| T15 | S1 to S0 | 1 |
| Ends | Dummies, both heads on VSS | |

Strips are joined in series at alternate ends. Neighbouring strips are joined by a met1 bar across their head pads. An R1 join that skips over an R0 strip runs in a met1 lane just beyond the heads, and R0's joins run in met2 over the head pads. The dummies have met1 straps over their bodies and tie to the VSS rail, so LVS drops them (a resistor whose ends are shorted but not on VSS is not dropped, because its body terminal is VSS). B1 leaves strip 3 in a met2 run 1.85 um wide under the VSS rail to the right B1 bus. S4 reaches T1 in met2, and S0 leaves T15 in met3 under the step row for the right S0 bus.

## 5. Wire resistance

Extraction is capacitance only, so the metal in series with R0 and R1 is estimated by hand. The budget is 0.05 % of each resistor (21.5 Ohm for R0 at 43 kOhm), with equal metal per unit in both. The estimate uses the kit's sheet and contact resistances from $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech.

| Layer or cut | Value |
|---|---|
| li1 | 12.8 Ohm/sq |
| met1, met2 | 0.125 Ohm/sq |
| met3 | 0.047 Ohm/sq |
| mcon | 9.3 Ohm each |
| via1 | 4.5 Ohm each |
| via2 | 3.41 Ohm each |

The licon slots and the poly heads belong to the device, whose model carries an end resistance (rcon = 254.77 Ohm an end), so they are not counted here. The parts of the path are listed below.

| Part | Geometry | Resistance |
|---|---|---|
| Head, every strip end | 15 mcons, 10 of them over the licon slots; li1 under 0.1 Ohm | 1.0 Ohm |
| R1 join, neighbours | met1, 1.89 um at 2.1 um wide, 0.9 sq | 0.11 Ohm |
| R1 join over an R0 strip | met1 stubs and lane, 8.9 sq | 1.11 Ohm |
| R0 join | 2 arrays of 15 via1 and met2 at 2.0 um wide over 5 or 6 pitches | 1.19 or 1.31 Ohm |
| B1 feed | 15 via1, met2 drop and 9.8 um run at 1.85 um, 4 via2, met3 bus to row 0 | 3.3 Ohm |
| B1 spread | met3 bus along the rows, six met2 tracks fed from both ends, 16 emitter via1 | 2.1 Ohm |
| S4 to T1 | 2 arrays of 15 via1, met2 21 um at 1.2 um wide | 2.8 Ohm |

Summed along each resistor, the totals are as follows.

| Path | Metal | Share | Per unit |
|---|---|---|---|
| R0, VB to the QB1 emitters | 8 heads 8.0, 3 joins 3.7, B1 feed and spread 5.4: 17.1 Ohm | 0.040 % of 43 kOhm | 4.3 Ohm |
| R1, REF to S4 | 36 heads 36.0, 13 + 4 joins 5.9: 41.9 Ohm | 0.022 % of 190 kOhm | 2.4 Ohm |

Both paths stay inside the 0.05 % budget, and R0 stays below 20 Ohm. The heads, which are the larger part, are equal per unit in R0 and R1 (2.0 Ohm a unit) and drop out of the ratio. What remains unequal is R0's longer joins and the B1 feed, 1.9 Ohm a unit more than R1's, which lowers R1/R0 by about 0.018 % (0.2 mV on VREF before trim). The S4 to T1 run (2.8 Ohm) is in series with the 8-step segment of 25.6 kOhm, 0.011 %, and every step strip carries the same two heads and one neighbour join.

## 6. Verification

The drawn block has its own configuration, signoff/qc_array.toml (kind analog, corners tt_027C_3v30, ss_n40C_3v00 and ff_125C_5v50), which runs DRC, LVS, extraction and one row. The row array_ratio drives the extracted core from 2.5 uA bench sources through R0 (VB to B1) and R1 (REF to S4), with the PNP nets held at ground, and compares R1/R0 with the same strips placed in the bench from the schematic's lengths. The limit is the 0.05 % wire budget. signoff/quellcurve.toml gives qc_array its layout with `parasitics = "c"`, so every row of the whole circuit simulates the extracted core. On it, the untrimmed VREF (vref_untrimmed, code 1000) is 1.2315 V at tt_027C_3v30 (1.231487 V, the same as on the schematic, since the extracted capacitance does not move the DC point), and its mismatch sigma over 60 samples is 6.2 mV. The nets r0_1 and r1_1 are labelled with their schematic names, so that a bench can probe them on the extracted core as on the schematic.

The planted fault tests/faults/r0_head_in_r1_chain.patch draws R1's top skip joins at the head pads, straight across R0's heads, which ties two R0 strips into R1's chain. `signoff run signoff/qc_array.toml` rebuilds the layout with `make layout` and catches it in array_ratio (18.1 % against 0.05 %). LVS fails on it too.
