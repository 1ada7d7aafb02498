# ---------------------------------------------------------------------------
# ngspice.py: the project's own ngspice runs
# ---------------------------------------------------------------------------
"""One thread a run, the kit's compatibility mode and full-precision prints,
and an interactive session fed through a pipe."""

import os
import re
import subprocess
from pathlib import Path

from qc.trim import TRIM_VDD, pin_levels

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\nset numdgt=10\n"

MARKER = "@@quellcurve_session@@"
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|"
                     r"no such (vector|command)|not a valid|unable to open|can't find|cannot find|unknown (model|device|subckt)",
                     re.I)


VREF_RANGE = (0.9, 1.6)
VALUE = re.compile(r"^\s*v\(vref\)\s*=\s*(\S+)", re.I)


class SimulationError(RuntimeError):
    """ngspice failed or printed what can't be read."""


def run_folder(folder):
    """Writes .spiceinit into the run folder and returns the environment entry that points ngspice at it."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return {"SPICE_USERINIT_DIR": str(folder)}


class Session:
    """One interactive ngspice run of a deck, fed command by command.

    Every command is followed by an echo of a marker, so its output is read
    up to the marker, and any line that reports an error raises.
    """

    def __init__(self, deck_path, log_path, name="ngspice"):
        self.name = name
        self.log = open(log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck_path)], cwd=Path(deck_path).parent,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)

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
            raise SimulationError(f"{self.name}: ngspice ended during {text.splitlines()[0]!r}")
        failed = [line.strip() for line in lines if FAILURE.search(line)]
        if failed:
            raise SimulationError(f"{self.name}: ngspice failed on {text.splitlines()[0]!r}: {failed[0]}")
        return lines

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
        return False


# ---------------------------------------------------------------------------
# Command benches
# ---------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parent.parent


def signoff_environment(name, script):
    """A variable that signoff sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{script}: {name} is not set (the script runs as a signoff command bench)")
    return value


def pin_deck(title, includes, device, vdd):
    """A deck of one device on the top cell's pins at code 1000, its supply and pins on sources that alter can move.

    The device line connects VDD 0 T0 T1 T2 T3 VREF, and VREF carries 10 pF.
    """
    return f"""* {title}
{includes}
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
{device}
cload VREF 0 10p
.end
"""


def top_deck(title, header, netlist, vdd):
    """The whole circuit at code 1000."""
    includes = f".include {header}\n.include {netlist}\n.include {ROOT / 'cells/quellcurve.spice'}"
    return pin_deck(title, includes, "xdut  VDD 0 T0 T1 T2 T3 VREF quellcurve", vdd)


# ---------------------------------------------------------------------------
# Verilog-A model
# ---------------------------------------------------------------------------

def compile_osdi(source, folder, name):
    """Compiles a Verilog-A file with OpenVAF into folder; returns the OSDI file."""
    source, folder = Path(source), Path(folder)
    osdi = folder / f"{source.stem}.osdi"
    try:
        result = subprocess.run(["openvaf", str(source), "-o", str(osdi)], capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError(f"{name}: openvaf is not on PATH") from None
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not osdi.is_file():
        raise SimulationError(f"{name}: OpenVAF failed on {source.name}, see {folder / 'openvaf.log'}")
    return osdi


# ---------------------------------------------------------------------------
# Whole circuit or model on pins
# ---------------------------------------------------------------------------

def vref_at_op(session):
    lines = session.command("op\nprint v(VREF)")
    values = [float(match[1]) for match in map(VALUE.match, lines) if match]
    if len(values) != 1:
        raise SimulationError(f"{session.name}: no VREF printed after the operating point")
    if not VREF_RANGE[0] < values[0] < VREF_RANGE[1]:
        raise SimulationError(f"{session.name}: VREF is {values[0]} V at the operating point, so the core did not start")
    return values[0]


class Core:
    """A deck with vsup and vt0 to vt3 in a session, the supply and trim pins moved by alter."""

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
