#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_array.py: drawn core qc_array, PNP array and resistors
# ---------------------------------------------------------------------------
"""Draws qc_array with gdstk into build/gds/qc_array.gds: the 6 x 10 common-centroid
PNP array in a dummy ring, the row of R0 and R1 strips, the row of step strips
and the row of R_F and Rb strips. Prints the metal in series with R0 and with
each R1 unit, against the 0.05 % wire budget."""

import argparse
import math
import os
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT_GDS = "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
PNP = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

NWELL = (64, 20)
POLY, POLY_RES, LICON = (66, 20), (66, 13), (66, 44)
LI, LI_LABEL, MCON = (67, 20), (67, 5), (67, 44)
MET1, MET1_LABEL, VIA1 = (68, 20), (68, 5), (68, 44)
MET2, MET2_LABEL, VIA2 = (69, 20), (69, 5), (69, 44)
MET3, MET3_LABEL = (70, 20), (70, 5)
RPM, PSDM, NPC = (86, 20), (94, 20), (95, 20)

# ---------------------------------------------------------------------------
# Floor plan, um
# ---------------------------------------------------------------------------

GRID = 0.005
PITCH = 6.44            # collector rings overlap by 0.26 um
CELL = 6.70
ROWS, COLUMNS = 6, 10
WIDTH = (COLUMNS + 1) * PITCH + CELL
HEIGHT = (ROWS + 1) * PITCH + CELL
Y0 = 21.0               # array bottom

STRIP_W = 1.41
STRIP_PITCH = 1.89      # 0.48 um between bodies, as the kit's generator draws them
HEAD = 2.08
L_UNIT, L_ADJUST, L_STEP = 45.4, 35.48, 11.30
R_X0 = WIDTH + 3.0      # centre of the first strip of either row
R_BOTTOM = Y0 + 3.9     # body bottom of the R unit row
R_TOP = R_BOTTOM + L_UNIT
TOP_RAIL = Y0 + HEIGHT + 1.0     # met2 VSS rail above the R unit row
C_BOTTOM = TOP_RAIL + 4.3         # body bottom of the correction row
S_BOTTOM = Y0 - 1.0 - L_STEP - HEAD - 0.5

TRACK = 0.28            # met2 row tracks
SLOTS = [0.50 + 0.44 * k for k in range(13)]
EMITTER_SQUARE = (1.825, 4.875)     # the cell's own met1 over the emitter
BUS_NETS = ["S0", "B1", "B0", "A0", "A1", "RA", "BA", "RB", "BB", "CE", "CR", "CB"]
BUS_PITCH = 0.7

# ---------------------------------------------------------------------------
# Placement, rows from the bottom, (emitter, base) of each site
# ---------------------------------------------------------------------------

UNITS = {
    "QA0": ("A0", "VSS"), "QA1": ("A1", "A0"), "QO": ("S0", "VSS"),
    "QB0": ("B0", "VSS"), "QB1": ("B1", "B0"), "QRA": ("RA", "BA"), "QRB": ("RB", "BB"),
    "QF": ("CE", "VSS"), "QFR": ("CR", "CB"),
}
LOWER_HALF = [
    ["QB0", "QRB", "QB1", "QB0", "QRB", "QB1", "QB0", "QRB", "QB1", "QRB"],
    ["QB1", "QB0", "QRB", "QB1", "QB0", "QB1", "QRB", "QB0", "QB1", "QB0"],
    ["QRB", "QB1", "QFR", "QO", "QA0", "QA1", "QF", "QRA", "QB0", "QRB"],
]
# One met2 track a net in each row. An emitter track outside the emitter's
# own met1 square is reached by a met1 stub, a base track by the base strip.
OUTER_SLOTS = {"B0": SLOTS[4], "B1": SLOTS[6], "RB": SLOTS[8], "BB": SLOTS[10]}
CENTRE_SLOTS = {"CE": SLOTS[0], "CR": SLOTS[1], "BA": SLOTS[2], "RA": SLOTS[3], "B0": SLOTS[4],
                "A1": SLOTS[5], "B1": SLOTS[6], "A0": SLOTS[7], "RB": SLOTS[8], "S0": SLOTS[9],
                "BB": SLOTS[10], "CB": SLOTS[11]}
ROW_SLOTS = [OUTER_SLOTS, OUTER_SLOTS, CENTRE_SLOTS]

# R unit row by strip index: dummy, 18 units, adjustment strip, dummy. R0 takes
# units 2, 6, 11 and 15, whose centroid is the centre of the 18 units. It runs
# from VB at the far end so that B1 leaves next to the array.
R_STRIPS = 21
R0_CHAIN = [16, 12, 7, 3]
R1_CHAIN = [i for i in range(1, 19) if i not in R0_CHAIN] + [19]
R_DUMMIES = [0, 20]
# Step row runs from under the adjustment strip (T1, at S4) leftwards to T15 (S0).
STEP_CHAIN = [19 - k for k in range(15)]
S_DUMMIES = [20, 4]
STEP_TAPS = {8: "S3", 12: "S2", 14: "S1"}

# Correction row above the array: dummy, 57 units, dummy. Rb takes 14 units
# spread about the row's centre, R_F the other 43. Rb runs from CX at the
# right to CE at the left, next to the CE bus, and R_F from CF at the right
# to VSS at the left.
C_STRIPS = 59
RB_UNITS = [3 + 4 * k for k in range(14)]
RB_CHAIN = RB_UNITS[::-1]
RF_CHAIN = [i for i in range(57, 0, -1) if i not in RB_UNITS]
C_DUMMIES = [0, 58]
C_X0 = 1.0

def strip_x(index):
    return R_X0 + index * STRIP_PITCH


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))


def via_array(cell, layer, size, pitch, x0, y0, x1, y1):
    """Vias of one size filling a box, centred in it."""
    columns = max(1, int((x1 - x0 - size) / pitch) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch) + 1)
    left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
    for i in range(columns):
        for j in range(rows):
            box(cell, layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)


def via1(cell, x, y):
    box(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(cell, x, y):
    box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def mcon_column(cell, x, y0, y1):
    via_array(cell, MCON, 0.17, 0.5, x - 0.085, y0, x + 0.085, y1)


# ---------------------------------------------------------------------------
# PNP array
# ---------------------------------------------------------------------------

def draw_array(top, pnp):
    for gy in range(ROWS + 2):
        for gx in range(COLUMNS + 2):
            top.add(gdstk.Reference(pnp, (gx * PITCH, Y0 + gy * PITCH)))

    # Dummy ring, emitter, base and collector joined in li1
    for gy in range(ROWS + 2):
        for gx in range(COLUMNS + 2):
            if 0 < gy < ROWS + 1 and 0 < gx < COLUMNS + 1:
                continue
            x, y = gx * PITCH, Y0 + gy * PITCH
            box(top, LI, x + 0.13, y + 3.2, x + 1.75, y + 3.5)

    # Lower half, turned about the array centre for the upper half
    half = gdstk.Cell("half")
    tracks = []
    for row, names in enumerate(LOWER_HALF):
        y = Y0 + (row + 1) * PITCH
        for net, slot in ROW_SLOTS[row].items():
            tracks.append((net, y + slot))
        for column, name in enumerate(names):
            x = (column + 1) * PITCH
            emitter, base = UNITS[name]
            slot = ROW_SLOTS[row][emitter]
            via1(half, x + 3.35, y + slot)
            if not EMITTER_SQUARE[0] + 0.13 <= slot <= EMITTER_SQUARE[1] - 0.13:
                if slot < EMITTER_SQUARE[0]:
                    low, high = slot - 0.13, EMITTER_SQUARE[0] + 0.1
                else:
                    low, high = EMITTER_SQUARE[1] - 0.1, slot + 0.13
                box(half, MET1, x + 3.15, y + low, x + 3.55, y + high)
            if base == "VSS":
                box(half, LI, x + 0.13, y + 3.2, x + 1.305, y + 3.5)
            else:
                box(half, MET1, x + 0.945, y + 0.945, x + 1.305, y + 5.755)
                mcon_column(half, x + 1.125, y + 1.1, y + 5.6)
                via1(half, x + 1.125, y + ROW_SLOTS[row][base])
    centre = (WIDTH / 2, Y0 + HEIGHT / 2)
    turned = [p.copy().rotate(math.pi, centre) for p in half.polygons]
    for polygon in half.polygons + turned:
        top.add(polygon)
    tracks += [(net, 2 * centre[1] - y) for net, y in tracks]

    # Row tracks in met2, buses in met3 over both dummy columns
    spans = {}
    for net, y in tracks:
        box(top, MET2, 0.05, y - TRACK / 2, WIDTH - 0.05, y + TRACK / 2)
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))
    buses = {}
    for k, net in enumerate(BUS_NETS):
        left = 0.4 + BUS_PITCH * k
        buses[net] = (left, WIDTH - left)
        for x in buses[net]:
            box(top, MET3, x - 0.2, spans[net][0] - 0.3, x + 0.2, spans[net][1] + 0.3)
        for net_of_track, y in tracks:
            if net_of_track == net:
                via2(top, left, y)
                via2(top, WIDTH - left, y)
        label(top, MET3_LABEL, net, left, (spans[net][0] + spans[net][1]) / 2)
    return buses, spans


# ---------------------------------------------------------------------------
# res_high_po strips
# ---------------------------------------------------------------------------

def pad_y(bottom, length, end):
    """Met1 head pad of one end, as (low, high)."""
    if end == "bottom":
        return bottom - 2.05, bottom + 0.055
    return bottom + length - 0.055, bottom + length + 2.05


def draw_strip(top, x, bottom, length, implants):
    half = STRIP_W / 2
    box(top, POLY_RES, x - half, bottom, x + half, bottom + length)
    box(top, POLY, x - half, bottom - HEAD, x + half, bottom + length + HEAD)
    for layer, grow in ((RPM, 0.20), (PSDM, 0.11), (NPC, 0.095)):
        # Implants run between neighbours, so each row has one of each.
        implants[layer].append(gdstk.rectangle((x - STRIP_PITCH / 2, bottom - HEAD - grow),
                                               (x + STRIP_PITCH / 2, bottom + length + HEAD + grow)))
    for sign in (-1, 1):
        box(top, LICON, x + sign * 0.26, bottom - 2.0, x + sign * 0.45, bottom)
        box(top, LICON, x + sign * 0.26, bottom + length, x + sign * 0.45, bottom + length + 2.0)
    box(top, LI, x - half, bottom + 0.08 - 2.16, x + half, bottom + 0.08)
    box(top, LI, x - half, bottom + length - 0.08, x + half, bottom + length - 0.08 + 2.16)
    for end in ("bottom", "top"):
        low, high = pad_y(bottom, length, end)
        box(top, MET1, x - 0.655, low, x + 0.655, high)
        inner = bottom if end == "bottom" else bottom + length
        step = -1 if end == "bottom" else 1
        for i in (-1, 0, 1):
            for j in range(5):
                cy = inner + step * (0.25 + 0.36 * j)
                box(top, MCON, x + 0.36 * i - 0.085, cy - 0.085, x + 0.36 * i + 0.085, cy + 0.085)


def close_implants(top, implants):
    for layer, shapes in implants.items():
        for polygon in gdstk.boolean(shapes, [], "or", layer=layer[0], datatype=layer[1]):
            top.add(polygon)
        shapes.clear()


def via1_pad(top, x, low, high):
    """Via1 array over the middle of a head pad."""
    via_array(top, VIA1, 0.15, 0.4, x - 0.5, low + 0.15, x + 0.5, high - 0.15)


def met3_pad(top, x, low, high):
    """A head pad taken up through met2 to met3."""
    via1_pad(top, x, low, high)
    box(top, MET2, x - 0.6, low + 0.05, x + 0.6, high - 0.05)
    via_array(top, VIA2, 0.2, 0.45, x - 0.5, low + 0.15, x + 0.5, high - 0.15)


def draw_chain(top, chain, bottoms, lengths, first_end, metal, place=None):
    """Joins strips in series at alternate ends."""
    place = place or strip_x
    end = first_end
    for one, other in zip(chain, chain[1:]):
        end = "top" if end == "bottom" else "bottom"
        a, b = sorted((place(one), place(other)))
        low, high = pad_y(bottoms[one], lengths[one], end)
        if metal == MET2:
            via1_pad(top, a, low, high)
            via1_pad(top, b, low, high)
            box(top, MET2, a - 0.6, low + 0.05, b + 0.6, high - 0.05)
        elif abs(other - one) == 1:
            box(top, MET1, a, low, b, high)
        else:
            # Over an R0 head: a stub from each pad out to a lane beyond the heads.
            near, far = (low - 0.35, low - 0.95) if end == "bottom" else (high + 0.35, high + 0.95)
            box(top, MET1, a - 0.655, near, b + 0.655, far)
            box(top, MET1, a - 0.655, near, a + 0.655, (low + high) / 2)
            box(top, MET1, b - 0.655, near, b + 0.655, (low + high) / 2)


def draw_resistors(top, buses, spans):
    implants = {RPM: [], PSDM: [], NPC: []}

    # R unit row, top-aligned so the short adjustment strip ends above the step row
    adjust = R1_CHAIN[-1]
    bottoms = {i: R_BOTTOM for i in range(R_STRIPS)}
    lengths = {i: L_UNIT for i in range(R_STRIPS)}
    bottoms[adjust], lengths[adjust] = R_TOP - L_ADJUST, L_ADJUST
    for i in range(R_STRIPS):
        draw_strip(top, strip_x(i), bottoms[i], lengths[i], implants)
    close_implants(top, implants)
    draw_chain(top, R1_CHAIN, bottoms, lengths, "top", MET1)
    draw_chain(top, R0_CHAIN, bottoms, lengths, "bottom", MET2)
    label(top, MET1_LABEL, "REF", strip_x(R1_CHAIN[0]), pad_y(R_BOTTOM, L_UNIT, "top")[0] + 1.0)
    label(top, MET1_LABEL, "VB", strip_x(R0_CHAIN[0]), pad_y(R_BOTTOM, L_UNIT, "bottom")[0] + 1.0)

    # Inner nets that the base-current ratio bench probes, named as in the schematic
    label(top, MET1_LABEL, "r1_1", strip_x(R1_CHAIN[0]), pad_y(R_BOTTOM, L_UNIT, "bottom")[0] + 1.0)
    label(top, MET1_LABEL, "r0_1", strip_x(R0_CHAIN[0]), pad_y(R_BOTTOM, L_UNIT, "top")[0] + 1.0)

    # Step row
    s_bottoms = {i: S_BOTTOM for i in range(R_STRIPS)}
    s_lengths = {i: L_STEP for i in range(R_STRIPS)}
    for i in STEP_CHAIN + S_DUMMIES:
        draw_strip(top, strip_x(i), S_BOTTOM, L_STEP, implants)
    close_implants(top, implants)
    draw_chain(top, STEP_CHAIN, s_bottoms, s_lengths, "top", MET1)
    for count, net in STEP_TAPS.items():
        end = "top" if count % 2 == 0 else "bottom"
        low, high = pad_y(S_BOTTOM, L_STEP, end)
        label(top, MET1_LABEL, net, (strip_x(STEP_CHAIN[count - 1]) + strip_x(STEP_CHAIN[count])) / 2,
              (low + high) / 2)

    # S4 in met2 from the adjustment strip down to T1, over the VSS rail
    x = strip_x(adjust)
    adjust_low, adjust_high = pad_y(bottoms[adjust], L_ADJUST, "bottom")
    t1_low, t1_high = pad_y(S_BOTTOM, L_STEP, "top")
    via1_pad(top, x, adjust_low, adjust_high)
    via1_pad(top, x, t1_low, t1_high)
    box(top, MET2, x - 0.6, t1_low + 0.05, x + 0.6, adjust_high - 0.05)
    label(top, MET1_LABEL, "S4", x, (adjust_low + adjust_high) / 2)

    # VSS rail in met1 on the collector rings of the bottom dummy row, out to
    # the dummy strips, which are strapped end to end and so drop out of LVS
    rail_low, rail_high = Y0 + 0.2, Y0 + 0.55
    box(top, MET1, 0.2, rail_low, strip_x(R_STRIPS - 1) + 0.655, rail_high)
    for gx in range(COLUMNS + 2):
        via_array(top, MCON, 0.17, 0.5, gx * PITCH + 0.5, rail_low + 0.005, gx * PITCH + 6.2, rail_high - 0.005)
    label(top, MET1_LABEL, "VSS", 3.35, (rail_low + rail_high) / 2)
    for i in R_DUMMIES:
        box(top, MET1, strip_x(i) - 0.655, rail_low, strip_x(i) + 0.655, pad_y(R_BOTTOM, L_UNIT, "top")[1])
    for i in S_DUMMIES:
        box(top, MET1, strip_x(i) - 0.655, pad_y(S_BOTTOM, L_STEP, "bottom")[0], strip_x(i) + 0.655, rail_high)

    # B1 from the last R0 strip to its bus, in met2 under the VSS rail. This
    # run is in series with R0, so it is made wide.
    x = strip_x(R0_CHAIN[-1])
    low, high = pad_y(R_BOTTOM, L_UNIT, "bottom")
    via1_pad(top, x, low, high)
    bus = buses["B1"][1]
    feed_low, feed_high = Y0 - 1.2, rail_high + 0.1
    box(top, MET2, x - 0.6, feed_low, x + 0.6, high - 0.05)
    box(top, MET2, bus - 0.3, feed_low, x + 0.6, feed_high)
    box(top, MET3, bus - 0.2, feed_low, bus + 0.2, spans["B1"][1])
    via_array(top, VIA2, 0.2, 0.45, bus - 0.1, feed_low + 0.1, bus + 0.1, feed_high - 0.1)

    # S0 from T15 to its bus, in met3 under the step row
    x = strip_x(STEP_CHAIN[-1])
    low, high = pad_y(S_BOTTOM, L_STEP, "bottom")
    met3_pad(top, x, low, high)
    bus = buses["S0"][1]
    box(top, MET3, x - 0.6, low - 1.0, x + 0.6, high - 0.05)
    box(top, MET3, bus - 0.2, low - 1.0, x + 0.6, low - 0.4)
    box(top, MET3, bus - 0.2, low - 1.0, bus + 0.2, spans["S0"][1])


def correction_x(index):
    return C_X0 + index * STRIP_PITCH


def draw_correction(top, buses, spans):
    implants = {RPM: [], PSDM: [], NPC: []}
    bottoms = {i: C_BOTTOM for i in range(C_STRIPS)}
    lengths = {i: L_UNIT for i in range(C_STRIPS)}
    for i in range(C_STRIPS):
        draw_strip(top, correction_x(i), C_BOTTOM, L_UNIT, implants)
    close_implants(top, implants)
    draw_chain(top, RF_CHAIN, bottoms, lengths, "top", MET1, correction_x)
    draw_chain(top, RB_CHAIN, bottoms, lengths, "bottom", MET2, correction_x)
    label(top, MET1_LABEL, "CF", correction_x(RF_CHAIN[0]), pad_y(C_BOTTOM, L_UNIT, "top")[0] + 1.0)
    label(top, MET1_LABEL, "CX", correction_x(RB_CHAIN[0]), pad_y(C_BOTTOM, L_UNIT, "bottom")[0] + 1.0)

    # VSS on the top dummy row's collector rings, and a met2 rail over the
    # R unit row for the far end of the correction row
    ring = Y0 + (ROWS + 1) * PITCH
    ring_low, ring_high = ring + 6.15, ring + 6.5
    box(top, MET1, 0.2, ring_low, WIDTH - 0.2, ring_high)
    for gx in range(COLUMNS + 2):
        via_array(top, MCON, 0.17, 0.5, gx * PITCH + 0.5, ring_low + 0.005, gx * PITCH + 6.2, ring_high - 0.005)
    rail_low, rail_high = TOP_RAIL, TOP_RAIL + 0.5
    box(top, MET2, 0.2, rail_low, correction_x(C_STRIPS - 1) + 0.655, rail_high)
    for gx in range(1, COLUMNS + 1):
        box(top, MET1, gx * PITCH + 1.0, ring_low, gx * PITCH + 1.6, rail_high)
        via_array(top, VIA1, 0.15, 0.4, gx * PITCH + 1.1, rail_low + 0.05, gx * PITCH + 1.5, rail_high - 0.05)
    pad_low = pad_y(C_BOTTOM, L_UNIT, "bottom")[0]
    for i in C_DUMMIES + [RF_CHAIN[-1]]:
        x = correction_x(i)
        top_end = pad_y(C_BOTTOM, L_UNIT, "top")[1] if i in C_DUMMIES else pad_low + 1.0
        box(top, MET1, x - 0.655, rail_low, x + 0.655, top_end)
        via_array(top, VIA1, 0.15, 0.4, x - 0.5, rail_low + 0.05, x + 0.5, rail_high - 0.05)

    # CE from the last Rb strip down to the left CE bus, in met3
    x = correction_x(RB_CHAIN[-1])
    low, high = pad_y(C_BOTTOM, L_UNIT, "bottom")
    met3_pad(top, x, low, high)
    bus = buses["CE"][0]
    lane_low, lane_high = rail_high + 0.8, rail_high + 1.6
    box(top, MET3, x - 0.6, lane_low, x + 0.6, high - 0.05)
    box(top, MET3, bus - 0.2, lane_low, x + 0.6, lane_high)
    box(top, MET3, bus - 0.2, spans["CE"][0], bus + 0.2, lane_high)


# ---------------------------------------------------------------------------
# Wire resistance
# ---------------------------------------------------------------------------

SHEET = {"met1": 0.125, "met2": 0.125, "met3": 0.047}
CUT = {"mcon": 9.3, "via1": 4.5, "via2": 3.41}
HEAD_MCONS = 15
PAD_VIAS = 6


def join_ohm(one, other, metal):
    """Metal of one join between two strips, as drawn by draw_chain."""
    span = abs(other - one) * STRIP_PITCH
    if metal == MET2:
        return 2 * CUT["via1"] / PAD_VIAS + SHEET["met2"] * span / 2.0
    if abs(other - one) == 1:
        return SHEET["met1"] * span / 2.1
    return SHEET["met1"] * (span / 0.6 + 2 * 1.6 / 1.31)


def chain_ohm(chain, metal):
    head = CUT["mcon"] / HEAD_MCONS
    joins = sum(join_ohm(one, other, metal) for one, other in zip(chain, chain[1:]))
    return 2 * len(chain) * head + joins


def wire_budget():
    """Metal in series with R0 and with R1 above S4, in Ohm, as printed by main."""
    r0 = chain_ohm(R0_CHAIN, MET2)
    # B1 leaves the last R0 strip in a wide met2 run to the right bus, then
    # spreads over the met3 bus and the row tracks to the emitters
    feed = CUT["via1"] / PAD_VIAS + SHEET["met2"] * (9.8 / 1.85 + 3.0 / 1.2) + CUT["via2"] / 4
    spread = SHEET["met3"] * (3 * PITCH) / 0.4 / 2 + SHEET["met2"] * WIDTH / TRACK / 12 + CUT["via1"] / 16
    r0 += feed + spread
    r1 = chain_ohm(R1_CHAIN, MET1)
    return r0, len(R0_CHAIN), r1, len(R1_CHAIN)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=str(ROOT / "build/gds/qc_array.gds"))
    arguments = parser.parse_args()

    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SystemExit("layout_array: PDK_ROOT is not set, so the kit's PNP cell can't be read")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    pnp = gdstk.read_rawcells(str(Path(kit) / KIT_GDS))[PNP]
    library.add(pnp)
    top = library.new_cell("qc_array")
    buses, spans = draw_array(top, pnp)
    draw_resistors(top, buses, spans)
    draw_correction(top, buses, spans)

    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(arguments.out)

    # The kit's PNP enters as a raw cell, whose extent only the written file holds
    written = next(cell for cell in gdstk.read_gds(arguments.out).top_level() if cell.name == "qc_array")
    (x0, y0), (x1, y1) = written.bounding_box()
    print(f"qc_array: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2, {arguments.out}")

    # The ratio moves by the difference of the metal per unit, the heads
    # being equal in both
    r0, r0_units, r1, r1_units = wire_budget()
    unit_ohm = 10503.0
    share = (r0 / r0_units - r1 / r1_units) / unit_ohm * 100
    print(f"wire: R0 {r0:.1f} Ohm ({r0 / (r0_units * unit_ohm) * 100:.3f} %), R1 {r1:.1f} Ohm "
          f"({r1 / (r1_units * unit_ohm) * 100:.3f} %), R1/R0 moved by {share:.3f} % against 0.05 %")


if __name__ == "__main__":
    main()
