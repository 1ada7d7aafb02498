# ---------------------------------------------------------------------------
# test_datasheet.py: datasheet sections from signoff records
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import datasheet  # noqa: E402
from corners_report import ReportError  # noqa: E402
from datasheet import (DatasheetError, SignoffRun, characteristics_section, conditions, number,  # noqa: E402
                       pending_reason, project_section, typical_text)
from qc.document import DocumentError, replace_sections  # noqa: E402
from qc.measure import MeasureError  # noqa: E402

CORNERS = {corner["name"]: corner for corner in datasheet.configuration(datasheet.SPEC_CONFIG)[0]}
TT = CORNERS["tt_027C_3v30"]


def row(name):
    return next(row for row in datasheet.configuration(datasheet.SPEC_CONFIG)[1] if row["name"] == name)


# ---------------------------------------------------------------------------
# Conditions and typical figures
# ---------------------------------------------------------------------------

def test_conditions_name_process_temperature_supply_and_load():
    assert conditions(row("vref_untrimmed"), "ff_125C_5v50 temp=27 vdd=3.3", CORNERS) == "ff, 27 C, 3.3 V"
    assert conditions(row("startup"), "ss_n40C_3v00 temp=125", CORNERS) == "ss, 125 C, 3.0 V"
    assert conditions(row("pm_buffer_load"), "ff_125C_5v50 iload=-10u temp=-40", CORNERS) == \
        "ff, -40 C, 5.5 V, 10 uA pushed in"
    assert conditions(row("pm_buffer_light"), "tt_027C_3v30 cload=1p iload=10u temp=27", CORNERS) == \
        "tt, 27 C, 3.3 V, 1 pF on VREF, 10 uA drawn"
    assert conditions(row("startup_pg_held"), "sf_n40C_3v00 pg_hold=1 temp=125", CORNERS) == \
        "sf, 125 C, 3.0 V, PG held at VDD"


def test_conditions_of_swept_benches_and_statistics():
    # the trim bench sweeps temperature and the line bench the supply
    assert conditions(row("tc_trimmed"), "sf_n40C_3v00 vdd=5.5", CORNERS) == "sf, -40 to 125 C, 5.5 V"
    assert conditions(row("line_rejection"), "ff_125C_5v50", CORNERS) == "ff, 125 C, 3.0 to 5.5 V"
    assert conditions(row("vref_sigma"), "tt_027C_3v30 temp=27 vdd=3.3, sigma of 60 samples", CORNERS) == \
        "tt, 27 C, 3.3 V, sigma of 60 samples"
    with pytest.raises(DatasheetError, match="names no locked corner"):
        conditions(row("startup"), "xx_000C_1v00 temp=125", CORNERS)


def test_typical_takes_the_corners_own_point():
    entries = [("tt_027C_3v30 temp=-40", 57.6), ("tt_027C_3v30 temp=27", 58.1), ("ff_125C_5v50 temp=-40", 52.0)]
    assert typical_text(row("pm_core"), entries, TT, CORNERS) == "58.1"
    # no own point: the figures at tt with their conditions
    entries = [("tt_027C_3v30 temp=-40", 51.46), ("tt_027C_3v30 temp=125", 50.67), ("ss_n40C_3v00 temp=-40", 62.0)]
    assert typical_text(row("startup"), entries, TT, CORNERS) == "51.46 (tt, -40 C, 3.3 V), 50.67 (tt, 125 C, 3.3 V)"
    assert typical_text(row("startup"), [("sf_n40C_3v00 temp=125", 1.0)], TT, CORNERS) == "not run at tt"


def test_number_keeps_significant_digits():
    assert number(13925.4) == "13930"
    assert number(1.231589, 5) == "1.2316"
    assert number(0.0037063751, 5) == "0.0037064"
    assert number(-165.74) == "-165.7"


# ---------------------------------------------------------------------------
# Spec records
# ---------------------------------------------------------------------------

HEADER = "row,where,value,unit,netlist\n"


def run_folder(tmp_path, text):
    (tmp_path / "spec").mkdir(exist_ok=True)
    (tmp_path / "spec" / "values.csv").write_text(text)
    return tmp_path


def every_row(skip=()):
    _, rows = datasheet.configuration(datasheet.SPEC_CONFIG)
    return HEADER + "".join(f"{row['name']},tt_027C_3v30,{row.get('max', row.get('min'))},{row.get('unit', '')},schematic\n"
                            for row in rows if row["name"] not in skip)


def pending_list(tmp_path, monkeypatch, text):
    path = tmp_path / "pending"
    path.write_text(text)
    monkeypatch.setattr(datasheet, "PENDING", path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such record.*run make test first"):
        SignoffRun(tmp_path, "abc1234")


def test_garbled_record_fails(tmp_path):
    with pytest.raises(ReportError, match="no number"):
        SignoffRun(run_folder(tmp_path, HEADER + "startup,tt_027C_3v30,abc,us,schematic\n"), "abc1234")
    with pytest.raises(ReportError, match="unexpected columns"):
        SignoffRun(run_folder(tmp_path, "row,where,value\nstartup,tt_027C_3v30,1\n"), "abc1234")
    with pytest.raises(ReportError, match="holds no figure"):
        SignoffRun(run_folder(tmp_path, HEADER), "abc1234")


def test_records_of_another_configuration_fail(tmp_path):
    with pytest.raises(DatasheetError, match="not in signoff/quellcurve.toml"):
        SignoffRun(run_folder(tmp_path, every_row() + "array_ratio,tt_027C_3v30,1e-11,%,layout\n"), "abc1234")


def test_unpending_row_without_a_figure_fails(tmp_path, monkeypatch):
    pending_list(tmp_path, monkeypatch, "quellcurve:spec:model_agreement   the model bench is not built yet\n")
    with pytest.raises(DatasheetError, match="row startup has no figure"):
        SignoffRun(run_folder(tmp_path, every_row(skip=("model_agreement", "startup"))), "abc1234")


def test_pending_row_without_a_figure_is_marked():
    pending = [("model_agreement", "the Verilog-A model and its model bench are not built yet"), ("tc_*", "45 ppm/C")]
    assert "not built" in pending_reason("model_agreement", pending)
    assert pending_reason("tc_trimmed_mismatch", pending) == "45 ppm/C"
    assert pending_reason("startup", pending) is None


def test_tables_name_the_run_and_split_the_rows(tmp_path, monkeypatch):
    pending_list(tmp_path, monkeypatch, "quellcurve:spec:model_agreement   the model bench is not built yet\n")
    text = every_row(skip=("model_agreement",)) + "startup,ss_n40C_3v00 temp=125,62.07,us,schematic\n"
    run = SignoffRun(run_folder(tmp_path, text), "abc1234")
    specification = characteristics_section(run)
    project = project_section(run)
    assert specification.splitlines()[0].startswith(".. Generated by scripts/datasheet.py")
    assert "`signoff sim signoff/quellcurve.toml` at commit abc1234" in specification
    (tmp_path / "report.json").write_text("{}")
    assert "`signoff run signoff/quellcurve.toml` at commit abc1234" in characteristics_section(run)
    assert "at most 15 (stretch)" in specification and "not built" in specification
    # the limits' rows stand in the first table, the project's own in the second
    assert "``startup``" in specification and "``startup``" not in project
    assert "``startup_fine``" in project and "``startup_fine``" not in specification
    assert "62.07 (ss, 125 C, 3.0 V)" in specification


# ---------------------------------------------------------------------------
# Generated sections
# ---------------------------------------------------------------------------

DOCUMENT = "Title\n\n.. begin generated: one\nold\n.. end generated: one\n\nProse.\n"


def test_section_is_replaced_between_its_markers():
    text = replace_sections(DOCUMENT, {"one": "new table"})
    assert text == "Title\n\n.. begin generated: one\n\nnew table\n\n.. end generated: one\n\nProse.\n"
    assert replace_sections(text, {"one": "new table"}) == text


def test_missing_or_doubled_section_fails():
    with pytest.raises(DocumentError, match="0 lines '.. begin generated: two'"):
        replace_sections(DOCUMENT, {"two": "table"})
    doubled = DOCUMENT + ".. begin generated: one\n.. end generated: one\n"
    with pytest.raises(DocumentError, match="2 lines"):
        replace_sections(doubled, {"one": "table"})
    with pytest.raises(DocumentError, match="ends before it begins"):
        replace_sections(".. end generated: one\n.. begin generated: one\n", {"one": "table"})


def test_document_holds_every_section_of_its_generators():
    text = datasheet.DOCUMENT.read_text()
    for name in ("ratings", "characteristics", "supply", "load", "startup", "project", "trim", "trim_pin", "noise",
                 "line_step", "limits", "area", "model"):
        assert replace_sections(text, {name: "table"})


def test_missing_or_garbled_bench_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "OUT", tmp_path)
    corners = datasheet.locked_corners(["tt_027C_3v30"])
    with pytest.raises(DatasheetError, match="0 run folders for tt_027C_3v30"):
        datasheet.load_section(corners, "abc1234")
    folder = tmp_path / "benches" / "spec" / "load" / "tt_027C_3v30"
    folder.mkdir(parents=True)
    with pytest.raises(MeasureError, match="no such run log"):
        datasheet.load_section(corners, "abc1234")
    (folder / "post.log").write_text("vref_unloaded_v = 1.2396\nvref_drawn_v = abc\n")
    with pytest.raises(DatasheetError, match="no figure vref_drawn_v"):
        datasheet.load_section(corners, "abc1234")


# ---------------------------------------------------------------------------
# Ratings
# ---------------------------------------------------------------------------

def test_ratings_cover_the_supply_range():
    text = datasheet.ratings_section(datasheet.locked_corners())
    assert "stay between VSS and 5.5 V" in text
    assert "   * - sky130_fd_pr__pfet_g5v0d10v5\n     - 0 to -5.5 V\n     - 0 to -11 V\n" in text


def test_transistor_without_a_rating_fails(monkeypatch):
    monkeypatch.setattr(datasheet, "used_devices", lambda: ["nfet_01v8", "nfet_g5v0d10v5"])
    with pytest.raises(DatasheetError, match="no rating is held for the transistors nfet_01v8"):
        datasheet.ratings_section(datasheet.locked_corners())


def test_supply_above_the_gate_rating_fails():
    corners = [dict(corner, vdd=6.0) for corner in datasheet.locked_corners()]
    with pytest.raises(DatasheetError, match="reaches 6 V, above the 5.5 V gate rating"):
        datasheet.ratings_section(corners)


def test_supply_dip_is_read_from_its_bench(tmp_path, monkeypatch):
    assert datasheet.supply_dip() == {"fall_us": 10, "hold_us": 20, "return_us": 10, "low_v": 1.5}
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "dip.sp").write_text("vsup sup 0 dc {vdd} pwl(0 0 20u {vdd} 150u 1.5)\n")
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    with pytest.raises(DatasheetError, match="no supply of the form"):
        datasheet.supply_dip()
    (tmp_path / "bench" / "dip.sp").write_text("vsup sup 0 dc {vdd} pwl(0 0 20u {vdd} 150u {vdd} 160u 1.5 180u 1.5 181u {vdd})\n")
    with pytest.raises(DatasheetError, match="falls in 10 us and returns in 1 us"):
        datasheet.supply_dip()
