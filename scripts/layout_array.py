#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_array.py: drawn core qc_array, PNP array and resistors
# ---------------------------------------------------------------------------
"""Draws qc_array with gdstk into build/gds/qc_array.gds: the 6 x 7 common-centroid
PNP array in a dummy ring, the row of R unit strips and the row of step strips."""

import argparse
import math
import os
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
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
ROWS, COLUMNS = 6, 7
WIDTH = (COLUMNS + 1) * PITCH + CELL
HEIGHT = (ROWS + 1) * PITCH + CELL
Y0 = 21.0               # array bottom

STRIP_W = 1.41
STRIP_PITCH = 1.89      # 0.48 um between bodies, as the kit's generator draws them
HEAD = 2.08
L_UNIT, L_ADJUST, L_STEP = 45.4, 29.88, 12.69
R_X0 = WIDTH + 3.0      # centre of the first strip of either row
R_BOTTOM = Y0 + 3.9     # body bottom of the R unit row
R_TOP = R_BOTTOM + L_UNIT
S_BOTTOM = Y0 - 1.0 - L_STEP - HEAD - 0.5

TRACK = 0.28            # met2 row tracks
EMITTER_SLOTS = [1.99 + 0.44 * k for k in range(7)]
BASE_SLOTS = [1.50, 5.20]
BUS_NETS = ["S0", "B1", "B0", "A0", "A1", "RA", "BA", "RB", "BB"]

# ---------------------------------------------------------------------------
# Placement, rows from the bottom, (emitter, base) of each site
# ---------------------------------------------------------------------------

UNITS = {
    "QA0": ("A0", "VSS"), "QA1": ("A1", "A0"), "QO": ("S0", "VSS"),
    "QB0": ("B0", "VSS"), "QB1": ("B1", "B0"), "QRA": ("RA", "BA"), "QRB": ("RB", "BB"),
}
LOWER_HALF = [
    ["QB0", "QB1", "QB0", "QB1", "QB0", "QB1", "QB0"],
    ["QB1", "QB0", "QB1", "QB0", "QB1", "QB0", "QB1"],
    ["QRA", "QB0", "QA1", "QA0", "QO", "QB1", "QRB"],
]
# Each row-2 net gets its own track; rows 0 and 1 carry B0 and B1 only.
ROW_SLOTS = [
    {"B0": EMITTER_SLOTS[2], "B1": EMITTER_SLOTS[4]},
    {"B0": EMITTER_SLOTS[2], "B1": EMITTER_SLOTS[4]},
    {"RA": EMITTER_SLOTS[0], "A1": EMITTER_SLOTS[1], "B0": EMITTER_SLOTS[2], "A0": EMITTER_SLOTS[3],
     "B1": EMITTER_SLOTS[4], "S0": EMITTER_SLOTS[5], "RB": EMITTER_SLOTS[6],
     "BA": BASE_SLOTS[0], "BB": BASE_SLOTS[1]},
]

# R unit row by strip index: dummy, 21 units, adjustment strip, dummy. R0 takes
# units 2, 7, 13 and 18, whose centroid is the centre of the 21 units. It runs
# from VB at the far end so that B1 leaves next to the array.
R0_CHAIN = [19, 14, 8, 3]
R1_CHAIN = [i for i in range(1, 22) if i not in R0_CHAIN] + [22]
R_DUMMIES = [0, 23]
# Step row runs from under the adjustment strip (T1, at S4) leftwards to T15 (S0).
STEP_CHAIN = [22 - k for k in range(15)]
S_DUMMIES = [23, 7]
STEP_TAPS = {8: "S3", 12: "S2", 14: "S1"}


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
            via1(half, x + 3.35, y + ROW_SLOTS[row][emitter])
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
        left = 0.4 + 0.7 * k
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


def draw_chain(top, chain, bottoms, lengths, first_end, metal):
    """Joins strips in series at alternate ends."""
    end = first_end
    for one, other in zip(chain, chain[1:]):
        end = "top" if end == "bottom" else "bottom"
        a, b = sorted((strip_x(one), strip_x(other)))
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
    bottoms = {i: R_BOTTOM for i in range(24)}
    lengths = {i: L_UNIT for i in range(24)}
    bottoms[22], lengths[22] = R_TOP - L_ADJUST, L_ADJUST
    for i in range(24):
        draw_strip(top, strip_x(i), bottoms[i], lengths[i], implants)
    close_implants(top, implants)
    draw_chain(top, R1_CHAIN, bottoms, lengths, "bottom", MET1)
    draw_chain(top, R0_CHAIN, bottoms, lengths, "bottom", MET2)
    label(top, MET1_LABEL, "REF", strip_x(R1_CHAIN[0]), pad_y(R_BOTTOM, L_UNIT, "bottom")[0] + 1.0)
    label(top, MET1_LABEL, "VB", strip_x(R0_CHAIN[0]), pad_y(R_BOTTOM, L_UNIT, "bottom")[0] + 1.0)

    # Inner nets that the base-current ratio bench probes, named as in the schematic
    label(top, MET1_LABEL, "r1_1", strip_x(R1_CHAIN[0]), pad_y(R_BOTTOM, L_UNIT, "top")[0] + 1.0)
    label(top, MET1_LABEL, "r0_1", strip_x(R0_CHAIN[0]), pad_y(R_BOTTOM, L_UNIT, "top")[0] + 1.0)

    # Step row
    s_bottoms = {i: S_BOTTOM for i in range(24)}
    s_lengths = {i: L_STEP for i in range(24)}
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
    x = strip_x(22)
    adjust_low, adjust_high = pad_y(bottoms[22], L_ADJUST, "bottom")
    t1_low, t1_high = pad_y(S_BOTTOM, L_STEP, "top")
    via1_pad(top, x, adjust_low, adjust_high)
    via1_pad(top, x, t1_low, t1_high)
    box(top, MET2, x - 0.6, t1_low + 0.05, x + 0.6, adjust_high - 0.05)
    label(top, MET1_LABEL, "S4", x, (adjust_low + adjust_high) / 2)

    # VSS rail in met1 on the collector rings of the bottom dummy row, out to
    # the dummy strips, which are strapped end to end and so drop out of LVS
    rail_low, rail_high = Y0 + 0.2, Y0 + 0.55
    box(top, MET1, 0.2, rail_low, strip_x(23) + 0.655, rail_high)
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
    via1_pad(top, x, low, high)
    box(top, MET2, x - 0.6, low + 0.05, x + 0.6, high - 0.05)
    via_array(top, VIA2, 0.2, 0.45, x - 0.5, low + 0.15, x + 0.5, high - 0.15)
    bus = buses["S0"][1]
    box(top, MET3, x - 0.6, low - 1.0, x + 0.6, high - 0.05)
    box(top, MET3, bus - 0.2, low - 1.0, x + 0.6, low - 0.4)
    box(top, MET3, bus - 0.2, low - 1.0, bus + 0.2, spans["S0"][1])


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=str(ROOT / "build/gds/qc_array.gds"))
    arguments = parser.parse_args()

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    pnp = gdstk.read_rawcells(str(KIT_GDS))[PNP]
    library.add(pnp)
    top = library.new_cell("qc_array")
    buses, spans = draw_array(top, pnp)
    draw_resistors(top, buses, spans)

    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(arguments.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"qc_array: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2, {arguments.out}")


if __name__ == "__main__":
    main()
