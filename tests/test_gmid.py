# ---------------------------------------------------------------------------
# test_gmid.py: gm/ID table reader
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from qc.gmid import COLUMNS, TableError, density_at, read_table, width_for, write_table

CASES = Path(__file__).parent / "cases"


def test_reader_groups_rows_by_length():
    table = read_table(CASES / "gmid_table.csv")
    assert sorted(table) == [2.0, 18.0]
    assert table[2.0].shape == (5, 4)
    assert table[18.0][0].tolist() == [0.5, 1e-09, 22.0, 0.001]


def test_density_at_a_table_point():
    table = read_table(CASES / "gmid_table.csv")
    assert density_at(table, 2.0, 15.0) == pytest.approx(1e-7)
    assert density_at(table, 2.0, 4.0) == pytest.approx(4e-6)


def test_density_interpolates_in_log_and_skips_the_weak_inversion_rise():
    table = read_table(CASES / "gmid_table.csv")
    # 20 lies between 24 (1e-8) and 15 (1e-7) on the falling branch, not at the 0.3 V row
    density = density_at(table, 2.0, 20.0)
    assert density == pytest.approx(10 ** (-8 + 4 / 9), rel=1e-6)
    assert density_at(table, 2.0, 8.0) > density_at(table, 2.0, 15.0) > density_at(table, 2.0, 24.0)


def test_width_for_a_current():
    table = read_table(CASES / "gmid_table.csv")
    assert width_for(table, 2.0, 8.0, 2.5e-6) == pytest.approx(2.5)
    assert width_for(table, 2.0, 8.0, 5e-6) == pytest.approx(2 * width_for(table, 2.0, 8.0, 2.5e-6))


def test_reader_round_trip(tmp_path):
    path = tmp_path / "table.csv"
    write_table(path, np.array([[8.0, 1.0, 1e-6, 10.0, 0.01], [8.0, 1.2, 3e-6, 6.0, 0.02]]))
    assert path.read_text().splitlines()[0] == ",".join(COLUMNS)
    assert read_table(path)[8.0][1].tolist() == [1.2, 3e-6, 6.0, 0.02]


def test_reader_rejects_bad_tables(tmp_path):
    with pytest.raises(TableError, match="header"):
        read_table(CASES / "gmid_bad_header.csv")
    with pytest.raises(TableError, match="not a number"):
        read_table(CASES / "gmid_garbled.csv")
    with pytest.raises(TableError, match="no such table"):
        read_table(tmp_path / "absent.csv")


def test_lookups_reject_what_the_table_lacks():
    table = read_table(CASES / "gmid_table.csv")
    with pytest.raises(TableError, match="length 4"):
        density_at(table, 4.0, 10.0)
    with pytest.raises(TableError, match="outside"):
        density_at(table, 2.0, 30.0)
    with pytest.raises(TableError, match="above 0"):
        width_for(table, 2.0, 10.0, 0.0)
