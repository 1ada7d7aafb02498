# ---------------------------------------------------------------------------
# ngspice.py: start-up file for the project's own ngspice runs
# ---------------------------------------------------------------------------
"""One thread a run, the kit's compatibility mode and full-precision prints."""

from pathlib import Path

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\nset numdgt=10\n"


def run_folder(folder):
    """Writes .spiceinit into the run folder and returns the environment entry that points ngspice at it."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return {"SPICE_USERINIT_DIR": str(folder)}
