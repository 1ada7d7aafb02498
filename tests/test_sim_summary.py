# ---------------------------------------------------------------------------
# test_sim_summary.py: rows of make sim with limits and verdicts
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import sim_summary  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def run(folder, values, output):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(HEADER + values)
    folder.with_suffix(".txt").write_text(output)
    return folder


def test_rows_carry_conditions_limit_and_verdict(tmp_path, capsys):
    rows = run(tmp_path / "rows", "vref_untrimmed,ss_n40C_3v00 temp=-40.0 vdd=3.3,1.2401,V,schematic\n"
               "supply_current,ss_n40C_3v00 temp=-40.0,125.0,uA,schematic\n", "")
    trim = run(tmp_path / "trim", "tc_trimmed,ss_n40C_3v00 vdd=5.5,4.82,ppm/C,schematic\n",
               "trim ss_n40C_3v00 vdd=3.0: code=8, vref_trimmed=1.2399, tc_ppm=3.69\n"
               "trim ss_n40C_3v00 vdd=5.5: code=8, vref_trimmed=1.2399, tc_ppm=4.82\n")
    sim_summary.main(["sim_summary.py", str(rows), str(trim)])
    lines = capsys.readouterr().out.splitlines()
    assert any(line.split()[:2] == ["vref_untrimmed", "1.2401"] and "ss, -40 C, 3.3 V" in line and line.endswith("met")
               for line in lines)
    assert any(line.startswith("supply_current") and "at most 120" in line and line.endswith("missed") for line in lines)
    assert any(line.startswith("tc_trimmed") and "ss, -40 to 125 C, 5.5 V" in line for line in lines)
    assert [line for line in lines if line.startswith("trim at")] == [
        "trim at ss_n40C_3v00: code 1000, chosen at 27 C and 3.3 V, VREF after trim 1.2399 V at 27 C and 3.0 V",
        "trim at ss_n40C_3v00: code 1000, chosen at 27 C and 3.3 V, VREF after trim 1.2399 V at 27 C and 5.5 V"]
