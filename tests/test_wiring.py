# ---------------------------------------------------------------------------
# test_wiring.py: benches that repeat the top cell's wiring
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "quellcurve.spice"

# bench pins that stand for the top cell's ports
PINS = {"0": "vss", "t0": "trim0", "t1": "trim1", "t2": "trim2", "t3": "trim3"}

# Each bench may rename a net of one instance to place its probe, open
# instances of the top cell and add the instances of the opened part.
BENCHES = {
    "loop_core": {"probes": {"xopamp": {"pgo": "pg"}}, "opened": set(), "added": set()},
    "loop_buffer": {"probes": {}, "opened": {"xbuffer"}, "added": {"xfilt", "xamp", "xdiv"}},
    "startup": {"probes": {"xstartup": {"pgs": "pg", "a1s": "a1", "ibos": "ibo"}}, "opened": set(), "added": set()},
    "loop_curvature_f": {"probes": {"xcurv": {"fn": "fg"}}, "opened": set(), "added": set()},
    "loop_curvature_x": {"probes": {"xcurv": {"xn": "xg"}}, "opened": set(), "added": set()},
    "ratio": {"probes": {"xarray": {"vbp": "vb", "refp": "ref"}, "xcurv": {"refc": "ref"}},
              "opened": set(), "added": set()},
    "replica": {"probes": {"xarray": {"a1p": "a1", "b1p": "b1", "vbp": "vb", "rap": "ra", "rbp": "rb"}},
                "opened": set(), "added": set()},
}


# ---------------------------------------------------------------------------
# Netlist lines
# ---------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines]


def top_cell_elements(text):
    """Instances and wire loads of the top cell, by name."""
    elements, inside = {}, False
    for words in logical_lines(text):
        if words[0] == ".subckt" and words[1] == "quellcurve":
            inside = True
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0][0] in "xc":
            elements[words[0]] = words[1:]
    if not elements:
        raise ValueError("no quellcurve subcircuit with instances found")
    return elements


def bench_elements(text):
    """Instances and wire loads of a bench deck, by name, outside any subcircuit."""
    elements, depth = {}, 0
    body = text.split("\n", 1)[1] if "\n" in text else ""
    for words in logical_lines(body):
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0 and (words[0][0] == "x" or words[0].startswith("cw_")):
            elements[words[0]] = words[1:]
    return elements


def wiring_differences(top_text, bench_text, probes, opened, added):
    """Every way in which a bench's copy of the top cell differs from it."""
    top = top_cell_elements(top_text)
    bench = bench_elements(bench_text)
    differences = []
    for name, words in top.items():
        if name in opened:
            if name in bench:
                differences.append(f"{name} should be opened but is present")
            continue
        if name not in bench:
            differences.append(f"{name} is missing")
            continue
        renamed = probes.get(name, {})
        mapped = [renamed.get(word, PINS.get(word, word)) for word in bench[name]]
        if mapped != words:
            differences.append(f"{name}: {' '.join(bench[name])} against {' '.join(words)}")
    for name in bench:
        if name not in top and name not in added and name.startswith("x"):
            differences.append(f"{name} is not in the top cell")
    for name in added:
        if name not in bench:
            differences.append(f"{name} is missing")
    return differences


# ---------------------------------------------------------------------------
# Benches against the top cell
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_bench_repeats_the_top_cell(bench):
    deck = ROOT / "bench" / f"{bench}.sp"
    assert TOP.is_file(), f"{TOP} is missing"
    assert deck.is_file(), f"{deck} is missing"
    differences = wiring_differences(TOP.read_text(), deck.read_text(), **BENCHES[bench])
    assert differences == []


# ---------------------------------------------------------------------------
# The comparison itself
# ---------------------------------------------------------------------------

TOP_TEXT = """* top
.subckt quellcurve VDD VSS TRIM0 VREF
xstartup VDD VSS PG A1 IBO qc_startup
xopamp   VDD VSS VB A1 PG IBO qc_opamp
cw_pg    PG  VSS 100f
.ends quellcurve
"""

BENCH_TEXT = """* bench
xstartup VDD 0 PG A1 IBO qc_startup
xopamp   VDD 0 VB A1 PGO IBO qc_opamp
cw_pg    PG  0 100f
vinj PGO PG 0
"""


def test_a_faithful_copy_passes():
    assert wiring_differences(TOP_TEXT, BENCH_TEXT, {"xopamp": {"pgo": "pg"}}, set(), set()) == []


def test_a_probe_net_elsewhere_is_caught():
    bench = BENCH_TEXT.replace("xstartup VDD 0 PG A1", "xstartup VDD 0 PGO A1")
    assert wiring_differences(TOP_TEXT, bench, {"xopamp": {"pgo": "pg"}}, set(), set()) == [
        "xstartup: vdd 0 pgo a1 ibo qc_startup against vdd vss pg a1 ibo qc_startup"]


def test_a_missing_port_is_caught():
    bench = BENCH_TEXT.replace("PG A1 IBO qc_startup", "PG IBO qc_startup")
    assert len(wiring_differences(TOP_TEXT, bench, {"xopamp": {"pgo": "pg"}}, set(), set())) == 1


def test_a_missing_instance_or_load_is_caught():
    bench = BENCH_TEXT.replace("cw_pg    PG  0 100f\n", "")
    assert wiring_differences(TOP_TEXT, bench, {"xopamp": {"pgo": "pg"}}, set(), set()) == ["cw_pg is missing"]
    bench = BENCH_TEXT.replace("xstartup VDD 0 PG A1 IBO qc_startup\n", "")
    assert wiring_differences(TOP_TEXT, bench, {"xopamp": {"pgo": "pg"}}, set(), set()) == ["xstartup is missing"]


def test_an_unknown_instance_is_caught():
    bench = BENCH_TEXT + "xspare VDD 0 PG qc_startup\n"
    assert wiring_differences(TOP_TEXT, bench, {"xopamp": {"pgo": "pg"}}, set(), set()) == ["xspare is not in the top cell"]
