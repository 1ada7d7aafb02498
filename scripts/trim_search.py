#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_search.py: trim at 27 C, then box TC over temperature
# ---------------------------------------------------------------------------
"""Steps the 16 codes at 27 C and 3.3 V, keeps the code nearest the trim
target, moves the supply to the bench's and sweeps -40 to 125 C in 5 C steps
with that code, all in one ngspice run so that a mismatch sample keeps its
draw. Prints tc_ppm, code and vref_trimmed (at 27 C and 3.3 V).

Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDD set. Exits non-zero when a simulation fails.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from qc.measure import MeasureError, box_tc_ppm, read_wrdata  # noqa: E402
from qc.ngspice import run_folder  # noqa: E402
from qc.trim import TRIM_VDD, pin_levels, search_and_hold  # noqa: E402

TRIM_TEMP = 27
SWEEP = (-40, 125, 5)
MARKER = "@@trim_search@@"
VREF_RANGE = (0.9, 1.6)
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|"
                     r"no such (vector|command)|not a valid|unable to open", re.I)
VALUE = re.compile(r"^\s*v\(vref\)\s*=\s*(\S+)", re.I)


class SimulationError(RuntimeError):
    """ngspice failed or printed what can't be read."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"trim_search: {name} is not set (the script runs as a signoff command bench)")
    return value


def deck(header, netlist):
    vdd = TRIM_VDD
    return f"""* trim search of quellcurve
.include {header}
.include {netlist}
.include {ROOT / 'cells/quellcurve.spice'}
vsup  sup 0 dc {vdd}
rsup  sup VDD 2
vt0   t0  0 dc 0
vt1   t1  0 dc 0
vt2   t2  0 dc 0
vt3   t3  0 dc {vdd}
rt0   t0  T0 1k
rt1   t1  T1 1k
rt2   t2  T2 1k
rt3   t3  T3 1k
xdut  VDD 0 T0 T1 T2 T3 VREF quellcurve
cload VREF 0 10p
.end
"""


class Session:
    """One interactive ngspice run fed through a pipe."""

    def __init__(self, deck_path, log_path):
        self.log = open(log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck_path)], cwd=deck_path.parent, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def command(self, text):
        self.process.stdin.write(f"{text}\necho {MARKER}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == MARKER:
                break
            lines.append(line)
        else:
            raise SimulationError(f"trim_search: ngspice ended during {text.splitlines()[0]!r}")
        failed = [line.strip() for line in lines if FAILURE.search(line)]
        if failed:
            raise SimulationError(f"trim_search: ngspice failed on {text.splitlines()[0]!r}: {failed[0]}")
        return lines

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


def vref_at_op(session):
    lines = session.command("op\nprint v(VREF)")
    values = [float(match[1]) for match in map(VALUE.match, lines) if match]
    if len(values) != 1:
        raise SimulationError("trim_search: no VREF printed after the operating point")
    if not VREF_RANGE[0] < values[0] < VREF_RANGE[1]:
        raise SimulationError(f"trim_search: VREF is {values[0]} V at the operating point, so the core did not start")
    return values[0]


class Core:
    """The whole circuit in a session, with the supply and trim pins moved by alter."""

    def __init__(self, session):
        self.session = session
        self.supply = TRIM_VDD
        self.code = 8

    def _pins(self):
        levels = pin_levels(self.code, self.supply)
        self.session.command("\n".join(f"alter vt{bit} dc = {level}" for bit, level in enumerate(levels)))

    def set_supply(self, vdd):
        self.supply = vdd
        self.session.command(f"alter vsup dc = {vdd}")
        self._pins()

    def set_code(self, code):
        self.code = code
        self._pins()

    def vref(self):
        return vref_at_op(self.session)


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    os.environ.update(run_folder(folder))
    deck_path = folder / "trim.sp"
    deck_path.write_text(deck(header, netlist))

    session = Session(deck_path, folder / "trim.log")
    try:
        session.command(f"option temp={TRIM_TEMP}")
        core = Core(session)
        chosen, vrefs = search_and_hold(core, vdd)
        start, stop, step = SWEEP
        session.command(f"dc temp {start} {stop} {step}\nwrdata {folder / 'sweep.data'} v(VREF)")
    finally:
        session.close()

    temperatures, (vref,) = read_wrdata(folder / "sweep.data", 1)
    expected = (stop - start) // step + 1
    if len(temperatures) != expected:
        raise SimulationError(f"trim_search: the sweep has {len(temperatures)} points, expected {expected}")
    for code, value in enumerate(vrefs):
        print(f"vref_code_{code:04b} = {value:.6f}")
    print(f"code = {chosen}")
    print(f"vref_trimmed = {vrefs[chosen]:.6f}")
    print(f"vref_peak_to_peak_mv = {(vref.max() - vref.min()) * 1e3:.4f}")
    print(f"tc_ppm = {box_tc_ppm(temperatures, vref):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
