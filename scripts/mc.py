#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# mc.py: mismatch records of the reference, writes doc/mismatch.md
# ---------------------------------------------------------------------------
"""Runs the mismatch benches of mc/quellcurve_mc.toml through `signoff sim`
at the typical corner, reads every sample's figures from the run folders and
writes doc/mismatch.md. With --report only, reads the folders of an earlier
run."""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from qc.mc import KELVIN, TRIM_TEMP, read_samples, summary, tilt_span  # noqa: E402
from qc.measure import BOLTZMANN_OVER_CHARGE, MeasureError  # noqa: E402

CONFIG = "mc/quellcurve_mc.toml"
CORNER = "tt_027C_3v30"
OUT = ROOT / "build/mc"
DOC = ROOT / "doc/mismatch.md"
BENCHES = ("vref_op", "trim", "opamp_offset", "buffer_offset", "source_ratio", "array_error")
TEMPERATURES = np.array([-40.0, 27.0, 125.0])
POINTS = ("m40", "27", "125")
TC_LIMIT = 35.0


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

FAILED = ("SIGNOFF ERROR", "runs failed", "not measured", "gave no value")


def simulate(bench, cores):
    """One bench at the corner. A missed row is a result here, and a run that failed is not."""
    folder = OUT / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "-j", str(cores), "--out", str(folder)]
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{bench}.txt").write_text(done.stdout + done.stderr)
    if done.returncode not in (0, 1) or any(text in done.stdout for text in FAILED):
        raise SystemExit(f"mc: {' '.join(command)} failed, see {OUT / f'{bench}.txt'}")
    (OUT / f"{bench}.seconds").write_text(f"{time.monotonic() - start:.0f}\n")


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def samples(bench, names, match=None, log="run.log"):
    folder = OUT / bench / "spec" / bench
    prefix = f"{CORNER}_{match}_sample" if match else f"{CORNER}_sample"
    return read_samples(folder, names, log=log, prefix=prefix)


def by_temperature(table, stem, suffix):
    return np.stack([table[f"{stem}_{point}_{suffix}"] for point in POINTS], axis=1)


def records():
    result = {}
    seeds, vref = samples("vref_op", ["vref_v", "r1_r0", "r1_drop_v"])
    result["vref"] = (seeds, vref)
    gain = float(vref["r1_r0"].mean())
    r1_drop = float(vref["r1_drop_v"].mean())

    trims = {}
    for vdd in ("3.0", "3.3", "5.5"):
        trims[vdd] = samples("trim", ["tc_ppm", "code", "vref_trimmed", "vref_peak_to_peak_mv"], f"vdd_{vdd}", "command.log")
    result["trim"] = trims

    offsets = {}
    for bench in ("opamp_offset", "buffer_offset"):
        names = [f"offset_{point}_mv" for point in POINTS] + ["slope_uv_per_c"]
        offsets[bench] = samples(bench, names)
    result["offsets"] = offsets

    names = [f"{stem}_{point}_pct" for stem in ("ref", "a0", "a1", "b0") for point in POINTS]
    result["ratios"] = samples("source_ratio", names)
    result["array"] = samples("array_error", [f"core_{point}_v" for point in POINTS])

    # Errors at VREF and what the trim leaves of them
    vt = BOLTZMANN_OVER_CHARGE * (TEMPERATURES + KELVIN)
    ptat = (TEMPERATURES + KELVIN) / (TRIM_TEMP + KELVIN)
    opamp = offsets["opamp_offset"][1]
    buffer = offsets["buffer_offset"][1]
    ratios = result["ratios"][1]
    array = by_temperature(result["array"][1], "core", "v")
    errors = {
        "PNP array and R1/R0 (qc_array)": 1e3 * (array - array.mean(axis=0)),
        "qc_opamp offset times R1/R0": gain * by_temperature(opamp, "offset", "mv"),
        "Output-branch source against the R0 source": 1e3 * by_temperature(ratios, "ref", "pct") / 100 * (r1_drop * ptat + vt),
        "qc_buffer offset": by_temperature(buffer, "offset", "mv"),
        "Stack sources A0, A1 and B0 against the R0 source": 1e3 * gain * vt * (
            by_temperature(ratios, "a0", "pct") + by_temperature(ratios, "a1", "pct") - by_temperature(ratios, "b0", "pct")) / 100,
    }
    result["errors"] = {name: (float(error[:, 1].std(ddof=1)), float(tilt_span(TEMPERATURES, error).std(ddof=1)))
                        for name, error in errors.items()}
    result["gain"], result["r1_drop"] = gain, r1_drop
    return result


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def document(result, run, minutes):
    seeds, vref = result["vref"]
    lines = ["<!-- Generated by scripts/mc.py (make mc). Do not edit. -->", "",
             "# quellcurve mismatch records", "",
             "These are the transistor-level mismatch statistics of quellcurve at the typical corner (tt, 27 C, "
             "3.3 V unless stated). Every sample is one fixed seed of the kit's mismatch models, drawn by "
             f"`signoff sim` from seed 1 upwards, one ngspice thread a run. The run was `{run}` for each bench of "
             f"{', '.join(BENCHES)} at commit {commit()}, and took {minutes:.1f} minutes.", ""]

    stats = summary(vref["vref_v"])
    lines += ["## 1. VREF before trim", "",
              f"VREF at code 1000 was taken from the operating point of the whole circuit (bench/mc/vref_op.sp) "
              f"over seeds {seeds[0]} to {seeds[-1]}.", "",
              "| Samples | Mean | Sigma | Worst | Lowest | Highest |",
              "|---|---|---|---|---|---|",
              f"| {stats['n']} | {stats['mean']:.4f} V | {stats['sigma'] * 1e3:.2f} mV | {stats['worst']:.4f} V | "
              f"{stats['min']:.4f} V | {stats['max']:.4f} V |", ""]

    lines += ["## 2. Box TC after trim", "",
              "Each sample was trimmed once at 27 C and 3.3 V by the project's trim routine (scripts/trim_search.py), "
              "and the code was held for the sweep from -40 to 125 C at the supply of the row. A constant offset "
              "at VREF becomes a tilt after this trim, so the spread below is a figure of its own. The table below "
              f"gives the box TC and its yield against {TC_LIMIT:.0f} ppm/C.", "",
              "| Sweep supply | Samples | Mean | Sigma | Mean + 3 sigma | Highest | Yield | Codes |",
              "|---|---|---|---|---|---|---|---|"]
    for vdd, (seeds_tc, trim) in result["trim"].items():
        stats = summary(trim["tc_ppm"], TC_LIMIT)
        codes = np.unique(trim["code"].astype(int))
        lines.append(f"| {vdd} V | {stats['n']} | {stats['mean']:.1f} | {stats['sigma']:.2f} | {stats['mean_3sigma']:.1f} | "
                     f"{stats['max']:.1f} | {stats['yield'] * 100:.0f} % | {codes.min()} to {codes.max()} |")
    lines += ["", "The TC figures are in ppm/C.", ""]

    lines += ["## 3. Amplifier offsets", "",
              "The input offsets of qc_opamp (bench/mc/opamp_offset.sp, INP minus INM with a core-like return) and "
              "qc_buffer (bench/mc/buffer_offset.sp, OUT minus INP at 1.24 V) were taken at -40, 27 and 125 C in one "
              "run a sample, so each sample keeps its draw. The slope is that of each sample from -40 to 125 C. "
              "The table below gives the mean and sigma of each.", "",
              "| Block | Samples | -40 C | 27 C | 125 C | Slope |",
              "|---|---|---|---|---|---|"]
    for bench, block in (("opamp_offset", "qc_opamp"), ("buffer_offset", "qc_buffer")):
        seeds_off, table = result["offsets"][bench]
        cells = []
        for point in POINTS:
            values = table[f"offset_{point}_mv"]
            cells.append(f"{values.mean():+.3f} ± {values.std(ddof=1):.3f} mV")
        slope = table["slope_uv_per_c"]
        lines.append(f"| {block} | {len(seeds_off)} | {' | '.join(cells)} | {slope.mean():+.3f} ± {slope.std(ddof=1):.3f} uV/C |")
    lines += ["", "Each entry is the mean ± one sigma.", ""]

    seeds_ratio, ratios = result["ratios"]
    lines += ["## 4. Source current ratios", "",
              "The qc_mirrors sources were held at the core's node voltages with every base-current return off, and "
              "PG was set by a diode-connected copy of the R0 source carrying the core's PTAT current "
              "(bench/mc/source_ratio.sp). The table below gives the sigma of each source's current against the R0 "
              f"source, over {len(seeds_ratio)} samples.", "",
              "| Source | -40 C | 27 C | 125 C |",
              "|---|---|---|---|"]
    for stem, name in (("ref", "Output branch (REF)"), ("a0", "Stack A, lower (A0)"), ("a1", "Stack A, upper (A1)"),
                       ("b0", "Stack B, lower (B0)")):
        cells = [f"{ratios[f'{stem}_{point}_pct'].std(ddof=1):.3f} %" for point in POINTS]
        lines.append(f"| {name} | {' | '.join(cells)} |")
    lines.append("")

    lines += ["## 5. Error left after the trim", "",
              "Each block error above was taken to VREF (the op-amp offset times R1/R0 of "
              f"{result['gain']:.2f}, a source ratio error times the R1 drop of {result['r1_drop'] * 1e3:.0f} mV at "
              "27 C scaled with absolute temperature plus VT, the stack ratios times R1/R0 VT). The 27 C trim removes "
              "the part proportional to absolute temperature, and the rest stays as a tilt. The table below gives, "
              "for each source, the sigma of its error at 27 C and the sigma of what is left at 125 C minus what is "
              "left at -40 C, in the order of the latter. The array entry is V(S0) + (R1/R0) (V(A1) - V(B1)) of qc_array "
              "fed by ideal PTAT currents (bench/mc/array_error.sp), less its mean over the samples.", "",
              "| Source | Sigma at 27 C | Sigma of the tilt left |",
              "|---|---|---|"]
    for name, (at_27, tilt) in sorted(result["errors"].items(), key=lambda item: -item[1][1]):
        lines.append(f"| {name} | {at_27:.2f} mV | {tilt:.2f} mV |")
    lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", action="store_true", help="read the runs in build/mc, run nothing")
    parser.add_argument("--benches", nargs="+", choices=BENCHES, default=BENCHES, help="run only these benches")
    parser.add_argument("-j", dest="cores", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    run = f"signoff sim {CONFIG} BENCH --corner {CORNER} -j {args.cores}"
    if not args.report:
        for bench in args.benches:
            print(f"mc: {bench}", flush=True)
            simulate(bench, args.cores)
    missing = [bench for bench in BENCHES if not (OUT / f"{bench}.seconds").is_file()]
    if missing:
        raise SystemExit(f"mc: build/mc holds no finished run of {', '.join(missing)}")
    minutes = sum(float((OUT / f"{bench}.seconds").read_text()) for bench in BENCHES) / 60
    try:
        result = records()
    except MeasureError as error:
        raise SystemExit(f"mc: {error}") from None
    DOC.write_text(document(result, run, minutes))
    print(f"mc: wrote {DOC.relative_to(ROOT)} after {minutes:.1f} minutes of simulation")


if __name__ == "__main__":
    main()
