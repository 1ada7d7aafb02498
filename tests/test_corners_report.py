# ---------------------------------------------------------------------------
# test_corners_report.py: corners report from signoff records
# ---------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import corners_report  # noqa: E402
from corners_report import ReportError, read_report, read_values, row_status  # noqa: E402


def run_folder(tmp_path, values, items, verdict="OPEN"):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(values)
    (tmp_path / "report.json").write_text(json.dumps({"verdict": verdict, "checks": {"spec": {"items": items}}}))
    return tmp_path


GOOD = "row,where,value,unit,netlist\nline_rejection,tt_027C_3v30,76.1,dB,schematic\nline_rejection,ff_125C_3v00,61.5,dB,schematic\n"


def test_values_are_read_by_row(tmp_path):
    values = read_values(run_folder(tmp_path, GOOD, []))
    assert [value for _, value, _, _ in values["line_rejection"]] == [76.1, 61.5]


def test_missing_records_fail(tmp_path):
    with pytest.raises(ReportError, match="no such record"):
        read_values(tmp_path)
    with pytest.raises(ReportError, match="no such record"):
        read_report(tmp_path)


def test_garbled_values_fail(tmp_path):
    with pytest.raises(ReportError, match="no number"):
        read_values(run_folder(tmp_path, "row,where,value,unit,netlist\nline_rejection,tt,abc,dB,schematic\n", []))


def test_wrong_columns_fail(tmp_path):
    with pytest.raises(ReportError, match="unexpected columns"):
        read_values(run_folder(tmp_path, "row,value\nline_rejection,76\n", []))


def test_spec_check_must_have_run(tmp_path):
    folder = run_folder(tmp_path, GOOD, [])
    (folder / "report.json").write_text(json.dumps({"verdict": "FAIL", "checks": {}}))
    with pytest.raises(ReportError, match="spec check did not run"):
        read_report(folder)


def test_row_status_takes_the_row_and_its_parts():
    items = [{"name": "startup", "status": "pass", "text": ""},
             {"name": "startup_pg_held", "status": "fail", "text": "missed"},
             {"name": "startup_pg_held/schematic", "status": "pass", "text": ""}]
    assert row_status("startup", items) == ("pass", "")
    assert row_status("startup_pg_held", items) == ("fail, pass", "missed")
    assert row_status("model_agreement", items) == ("not judged", "")


def test_document_lists_every_figure(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, GOOD, [{"name": "line_rejection", "status": "pass", "text": ""}])
    output = tmp_path / "corners.md"
    corners_report.write(folder, output, 0, "abc1234")
    text = output.read_text()
    assert "| ff_125C_3v00 | - | 61.5 | schematic |" in text
    assert "at commit abc1234" in text
    assert "ended SIGNOFF OPEN with exit status 0" in text


def test_a_crossing_is_not_taken_for_its_locked_corner():
    names = ["ff_125C_5v50", "ff_125C_5v50_rc_high"]
    assert corners_report.corner_of("ff_125C_5v50_rc_high vdd=3.0", names) == "ff_125C_5v50_rc_high"
    assert corners_report.corner_of("ff_125C_5v50 vdd=3.0", names) == "ff_125C_5v50"
    assert corners_report.corner_of("ff_125C_5v50", names) == "ff_125C_5v50"
