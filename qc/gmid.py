# ---------------------------------------------------------------------------
# gmid.py: gm/ID table writer and reader
# ---------------------------------------------------------------------------
"""Tables of current density against gm/ID, one row per length and VGS."""

import csv
from pathlib import Path

import numpy as np
from scipy.interpolate import interp1d

COLUMNS = ("l_um", "vgs_v", "id_per_w_a_um", "gm_id_per_v", "gds_id_per_v")


class TableError(ValueError):
    """A gm/ID table that can't be read."""


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


def read_table(path):
    """The table as a dict of length to an array of rows (vgs, id/w, gm/id, gds/id)."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise TableError(f"{path}: header {header} is not {', '.join(COLUMNS)}")
        table = {}
        for number, row in enumerate(reader, 2):
            if len(row) != len(COLUMNS):
                raise TableError(f"{path}:{number}: {len(row)} fields, expected {len(COLUMNS)}")
            try:
                values = [float(field) for field in row]
            except ValueError:
                raise TableError(f"{path}:{number}: not a number in {row}") from None
            if not all(np.isfinite(values)):
                raise TableError(f"{path}:{number}: a value is not finite")
            table.setdefault(values[0], []).append(values[1:])
    if not table:
        raise TableError(f"{path}: holds no rows")
    return {length: np.array(rows) for length, rows in table.items()}


def density_at(table, length, gm_id):
    """Current density ID/W in A/um at a gm/ID, for one length of the table.

    Only the falling branch of gm/ID (from weak to strong inversion) is used,
    so each gm/ID names one bias.
    """
    if length not in table:
        raise TableError(f"length {length} um is not in the table (has {sorted(table)})")
    rows = table[length]
    peak = int(np.argmax(rows[:, 2]))
    falling = rows[peak:]
    gm_ids, densities = falling[:, 2][::-1], falling[:, 1][::-1]
    if not gm_ids.min() <= gm_id <= gm_ids.max():
        raise TableError(f"gm/ID {gm_id} is outside {gm_ids.min():.3g} to {gm_ids.max():.3g} at l={length} um")
    return float(np.exp(interp1d(gm_ids, np.log(densities))(gm_id)))


def width_for(table, length, gm_id, current):
    """Width in um that carries `current` at the given gm/ID and length."""
    if current <= 0:
        raise TableError(f"current {current} A must be above 0")
    return current / density_at(table, length, gm_id)
