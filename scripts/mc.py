#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# mc.py: mismatch records of the reference, writes doc/mismatch.md
# ---------------------------------------------------------------------------
"""Runs the mismatch benches of mc/quellcurve_mc.toml through `signoff sim`
at the typical corner, then 10,000 parts of the behavioural model drawn from
their records, and writes doc/mismatch.md and doc/tc_histogram.png. With
--report only, reads the folders of an earlier run. With --model, runs the
model parts alone on the transistor records already in build/mc."""

import argparse
import json
import multiprocessing
import os
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from qc import statistics  # noqa: E402
from qc.mc import TRIM_TEMP, read_figures, read_samples, summary, tilt_span  # noqa: E402
from qc.measure import MeasureError, box_tc_ppm, read_operating_point  # noqa: E402
from qc.model import MODEL_NAME, model_vref, read_card, read_sweep, sweep_command  # noqa: E402
from qc.ngspice import Session, SimulationError, compile_osdi, run_folder  # noqa: E402
from qc.trim import CODES, TRIM_VDD, pin_levels  # noqa: E402

CONFIG = "mc/quellcurve_mc.toml"
CORNER = "tt_027C_3v30"
OUT = ROOT / "build/mc"
DOC = ROOT / "doc/mismatch.md"
HISTOGRAM = ROOT / "doc/tc_histogram.png"
BENCHES = ("vref_op", "trim", "opamp_offset", "buffer_offset", "source_ratio", "array_error", "return_ratio",
           "curvature_offset")
TEMPERATURES = np.array([-40.0, 27.0, 125.0])
POINTS = ("m40", "27", "125")
TC_LIMIT = 35.0
CURVATURE_FIGURES = (("offset", "mv"), ("copy", "pct"), ("drop", "mv"), ("feed", "pct"), ("rf_offset", "mv"),
                     ("s0", "v"))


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
    (OUT / f"{bench}.run.json").write_text(json.dumps({"commit": commit(), "cores": cores}) + "\n")


# Records that make model and make mc write. make mc rewrites the first four
# before its own runs, so they are left out of the check for uncommitted
# changes, which asks whether the simulated files are those of the commit.
RECORDS = ("doc/datasheet.rst", "doc/model_agreement.png", "model/quellcurve_*.spice", "doc/mismatch.md",
           "doc/tc_histogram.png")


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "."]
                           + [f":(exclude,glob){path}" for path in RECORDS],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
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
    seeds, vref = samples("vref_op", ["vref_v"])
    result["vref"] = (seeds, vref)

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
    result["array"] = samples("array_error", [f"{stem}_{point}_{unit}" for stem, unit in (("core", "v"), ("dv", "mv"))
                                              for point in POINTS])
    names = [f"{stem}_{point}_pct" for stem in ("ret_a1", "ret_b1", "ret_s0", "fed_a", "fed_b") for point in POINTS]
    result["returns"] = samples("return_ratio", names)
    names = [f"{stem}_{point}_{unit}" for stem, unit in CURVATURE_FIGURES for point in POINTS]
    result["curvature"] = samples("curvature_offset", names)

    # Mismatch terms of the model
    terms = statistics.mismatch_terms(offsets["opamp_offset"][1], offsets["buffer_offset"][1], result["ratios"][1],
                                      result["array"][1])
    terms.update(statistics.correction_terms(result["curvature"][1]))
    terms.update(statistics.return_terms(result["returns"][1]))
    result["terms"], result["groups"] = statistics.group_statistics(terms)

    # Each source alone at VREF through the typical card, and what the trim
    # leaves of it. The dV loop's offset is split from the rest of the
    # correction's own errors, and the stack sources from the output branch.
    card = read_card(TYPICAL_CARD)
    ratios = result["ratios"][1]
    output = by_temperature(ratios, "ref", "pct") / 100
    offset = 1e-3 * by_temperature(result["curvature"][1], "offset", "mv")
    sources = {
        "qc_opamp offset": ("core_offset", terms["core_offset"]),
        "Output-branch source against the R0 source": ("gain", output - output.mean(axis=0)),
        "Stack sources A0, A1 and B0 against the R0 source": ("gain", terms["gain"] - (output - output.mean(axis=0))),
        "PNP array and R1/R0 (qc_array)": ("array", terms["array"]),
        "Correction pair QO and QF (qc_array)": ("correction", terms["pair"]),
        "dV loop offset (qc_curvature)": ("correction", offset - offset.mean(axis=0)),
        "Correction copy, QF's feed and the VBE/R_F loop (qc_curvature)":
            ("correction", terms["correction"] - (offset - offset.mean(axis=0))),
        "Base-current returns at A1 and B1": ("gain", terms["return_gain"]),
        "Base-current return at S0": ("array", terms["return_array"]),
        "qc_buffer offset": ("buffer_offset", terms["buffer_offset"]),
    }
    typical = model_vref(card, TEMPERATURES)
    step = model_vref(card, TEMPERATURES, code=UNTRIMMED + 1) - typical
    result["errors"] = {}
    for name, (parameter, values) in sources.items():
        error = 1e3 * (model_vref(card, TEMPERATURES, **{parameter: values}) - typical)
        result["errors"][name] = (float(error[:, 1].std(ddof=1)), float(tilt_span(TEMPERATURES, error, step).std(ddof=1)))
    result["weights"] = weights(card)
    return result


def weights(card):
    """Gains to VREF of one unit of each error at 27 C, through the typical card."""
    at = np.array([TRIM_TEMP])
    typical = model_vref(card, at)[0]
    small = {"core_offset": 1e-4, "buffer_offset": 1e-4, "gain": 1e-4, "array": 1e-4, "correction": 1e-4}
    return {name: float((model_vref(card, at, **{name: size})[0] - typical) / size) for name, size in small.items()}


def bench_runs():
    """The benches run at each commit, and the process counts, as simulate() recorded them."""
    commits, cores = {}, set()
    for bench in BENCHES:
        path = OUT / f"{bench}.run.json"
        try:
            run = json.loads(path.read_text())
            commits.setdefault(run["commit"], []).append(bench)
            cores.add(int(run["cores"]))
        except (OSError, ValueError, KeyError, TypeError):
            raise MeasureError(f"{path}: no readable record of the {bench} run") from None
    return commits, sorted(cores)


# ---------------------------------------------------------------------------
# Model parts
# ---------------------------------------------------------------------------

MODEL = OUT / "model"
MODEL_SOURCE = ROOT / "model/quellcurve.va"
CARD_FOLDER = ROOT / "build/model"
TYPICAL_CARD = ROOT / f"model/quellcurve_{CORNER}.spice"
CARD_FILES = ("command.log", "comparison.data", "run.txt")

# The numpy form of the model must give the compiled model's typical VREF
# again, so that the mismatch records and the parts share one set of
# equations. Both are exact, so 1 uV is far above their rounding.
MIRROR_TOLERANCE = 1e-6
PARTS = 10000
PARTS_PER_DECK = 1000
SEED = 1
UNTRIMMED = 8
SWEEP_SUPPLIES = (3.0, 5.5)

# The held code must give the trimmed VREF again at 27 C, read between the
# sweep's points at 25 and 30 C. Half a code step (4 mV) is far above the
# supply slope and the bow between those points, and a lost code is caught.
HELD_TOLERANCE = 4e-3

PARAMETERS = [name for parameter in statistics.PARAMETERS for name in statistics.draw_names(parameter)]
DRAWS = [name for term in statistics.TERMS for name in statistics.draw_names(term)]
RESULTS = ["code", "vref_trimmed_v", "vref_untrimmed_v"] + [f"tc_{vdd:.1f}_ppm".replace(".", "v", 1) for vdd in SWEEP_SUPPLIES]
COLUMNS = ["part"] + DRAWS + RESULTS


def parts_deck(card, osdi, parameters, parts):
    """The model parts of one deck, each with its draws, its VREF and its own trim pin sources.

    A part's pin is its own source in series with the shared code source of
    that bit. The code search moves the four shared sources, which keeps the
    alter count per code at four, and the hold moves each part's own.
    """
    lines = ["* quellcurve model parts for the trimmed-TC statistics",
             f".include {card}",
             f"vsup VDD 0 dc {TRIM_VDD}"]
    lines += [f"vcode{bit} code{bit} 0 dc 0" for bit in range(4)]
    for part in parts:
        lines += [f"vt{bit}_{part} t{bit}_{part} code{bit} dc 0" for bit in range(4)]
        values = " ".join(f"{name}={parameters[name][part]:.9e}" for name in PARAMETERS)
        lines.append(f"nref_{part} VDD 0 t0_{part} t1_{part} t2_{part} t3_{part} vref_{part} {MODEL_NAME} {values}")
    lines += [".control", f"pre_osdi {osdi}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(job):
    """Trims the parts of one deck at 27 C and 3.3 V, then sweeps each with its code held."""
    index, parts, parameters, card, osdi = job
    folder = MODEL / f"deck_{index:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    os.environ.update(run_folder(folder))
    deck = folder / "parts.sp"
    deck.write_text(parts_deck(card, osdi, parameters, parts))
    names = [f"vref_{part}" for part in parts]
    name = f"mc model deck {index}"
    table = np.empty((len(parts), CODES))
    tc = {}
    with Session(deck, folder / "parts.log", name) as session:
        # Saving only the VREF nodes keeps wrdata fast with a thousand vectors
        session.command(f"save {' '.join(names)}")
        session.command(f"option temp={TRIM_TEMP}")

        # every code at 27 C and 3.3 V, all parts at once
        session.command(f"alter vsup dc = {TRIM_VDD}")
        record = folder / "point.data"
        for code in range(CODES):
            levels = pin_levels(code, TRIM_VDD)
            session.command("\n".join(f"alter vcode{bit} dc = {level}" for bit, level in enumerate(levels)))
            session.command(f"op\nset wr_vecnames\nset wr_singlescale\nwrdata {record} {' '.join(names)}\n"
                            "unset wr_singlescale\nunset wr_vecnames")
            point = read_operating_point(record, names)
            table[:, code] = statistics.check_vref_window([point[vref] for vref in names], f"{name}, code {code:04b}")

        # the project's trim routine, part by part on the recorded values
        codes = statistics.trim_codes(table, SWEEP_SUPPLIES[0])
        trimmed = table[np.arange(len(parts)), codes]
        session.command("\n".join(f"alter vcode{bit} dc = 0" for bit in range(4)))

        # code held, swept at each supply
        for vdd in SWEEP_SUPPLIES:
            session.command(f"alter vsup dc = {vdd}")
            session.command("\n".join(f"alter vt{bit}_{part} dc = {level}" for part, code in zip(parts, codes)
                                      for bit, level in enumerate(pin_levels(int(code), vdd))))
            record = folder / f"sweep_{vdd:.1f}.data"
            session.command(sweep_command(record, names))
            celsius, vectors = read_sweep(record, len(names))
            vref = statistics.check_vref_window(np.array(vectors), f"{name}, {vdd} V sweep")
            held = np.array([np.interp(TRIM_TEMP, celsius, row) for row in vref])
            if np.max(np.abs(held - trimmed)) > HELD_TOLERANCE:
                raise SimulationError(f"{name}: at {vdd} V and 27 C a part reads "
                                      f"{np.max(np.abs(held - trimmed)) * 1e3:.2f} mV away from its trimmed VREF")
            tc[vdd] = np.array([box_tc_ppm(celsius, row) for row in vref])
            session.command(f"option temp={TRIM_TEMP}")
    return codes, trimmed, table[:, UNTRIMMED], tc


def run_model(result, cores):
    """Draws the parts from the records, runs them deck by deck and writes the parts record."""
    start = time.monotonic()
    missing = [name for name in CARD_FILES if not (CARD_FOLDER / name).is_file()]
    if missing:
        raise SystemExit(f"mc: build/model holds no {', '.join(missing)}; run make model first")
    if MODEL.exists():
        shutil.rmtree(MODEL)
    MODEL.mkdir(parents=True)
    for name in CARD_FILES:
        shutil.copy(CARD_FOLDER / name, MODEL / name)
    card = MODEL / TYPICAL_CARD.name
    shutil.copy(TYPICAL_CARD, card)
    check_mirror(read_card(card), MODEL / "comparison.data")
    osdi = compile_osdi(MODEL_SOURCE, MODEL, "mc model")

    covariances = {group: result["groups"][group]["covariance"] for group, _ in statistics.GROUPS}
    draws = statistics.draw_parts(covariances, PARTS, SEED)
    parameters = statistics.instance_parameters(draws)
    jobs = [(index, list(range(first, min(first + PARTS_PER_DECK, PARTS))), parameters, card, osdi)
            for index, first in enumerate(range(0, PARTS, PARTS_PER_DECK))]
    with multiprocessing.Pool(max(1, min(cores, len(jobs)))) as pool:
        decks = pool.map(run_deck, jobs)

    codes, trimmed, untrimmed = (np.concatenate([deck[column] for deck in decks]) for column in range(3))
    tc = [np.concatenate([deck[3][vdd] for deck in decks]) for vdd in SWEEP_SUPPLIES]
    table = np.column_stack([np.arange(PARTS)] + [draws[name] for name in DRAWS] + [codes, trimmed, untrimmed] + tc)
    np.savetxt(MODEL / "parts.data", table, fmt="%.10g", header=" ".join(COLUMNS),
               comments="# Generated by scripts/mc.py (make mc)\n# ")
    run = {"parts": PARTS, "parts_per_deck": PARTS_PER_DECK, "seed": SEED, "processes": min(cores, len(jobs)),
           "commit": commit(), "card_run": (MODEL / "run.txt").read_text().strip(),
           "seconds": round(time.monotonic() - start, 1)}
    (MODEL / "run.json").write_text(json.dumps(run, indent=1) + "\n")
    return run


def check_mirror(card, comparison):
    """The numpy equations against the compiled model's typical sweep of make model."""
    try:
        data = np.loadtxt(comparison, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{comparison}: {error}") from None
    if data.shape[1] != 3 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{comparison}: not three finite columns")
    celsius, _, compiled = data.T
    miss = float(np.max(np.abs(model_vref(card, celsius) - compiled)))
    if miss > MIRROR_TOLERANCE:
        raise MeasureError(f"the numpy form of the model misses the compiled model by {miss * 1e6:.2f} uV")
    return miss


def model_records():
    """The parts record and the run of the model stage."""
    path = MODEL / "run.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no model run; run scripts/mc.py --model")
    try:
        run = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    missing = [key for key in ("parts", "parts_per_deck", "seed", "processes", "commit", "card_run", "seconds")
               if key not in run]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    parts = statistics.read_parts(MODEL / "parts.data", COLUMNS, run["parts"])
    card = read_figures(MODEL / "command.log")
    if "tc_trimmed_ppm" not in card:
        raise MeasureError(f"{MODEL / 'command.log'}: no figure tc_trimmed_ppm")
    return run, parts, card["tc_trimmed_ppm"]


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def document(result, model, minutes):
    seeds, vref = result["vref"]
    commits, cores = bench_runs()
    run = f"signoff sim {CONFIG} BENCH --corner {CORNER} -j {' or '.join(map(str, cores))}"
    benches = " and ".join(f"{', '.join(names)} at commit {commit}" for commit, names in commits.items())
    lines = ["<!-- Generated by scripts/mc.py (make mc). Do not edit. -->", "",
             "# quellcurve mismatch records", "",
             "These are the transistor-level mismatch statistics of quellcurve at the typical corner (tt, 27 C, "
             "3.3 V unless stated), and the trimmed drift of 10,000 parts of the behavioural model drawn from them. "
             "Every transistor sample is one fixed seed of the kit's mismatch models, drawn by "
             f"`signoff sim` from seed 1 upwards, one ngspice thread a run. The run was `{run}` for each bench of "
             f"{benches}, and took {minutes:.1f} minutes.", ""]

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

    lines += ["## 3. Amplifier offsets and the correction's own errors", "",
              "The input offsets of qc_opamp (bench/mc/opamp_offset.sp, INP minus INM with a core-like return), "
              "qc_buffer (bench/mc/buffer_offset.sp, the divider tap FB minus INP with INP where VREF is 1.24 V, so "
              "referred to the input) and the two loops of qc_curvature (bench/mc/curvature_offset.sp, CX minus S0 "
              "and CF minus S0 with the array held at the core's voltages) were taken at -40, 27 and 125 C in one run "
              "a sample, so each sample keeps its draw. The slope is that of each sample from -40 to 125 C. The "
              "table below gives the mean and sigma of each.", "",
              "| Block | Samples | -40 C | 27 C | 125 C | Slope |",
              "|---|---|---|---|---|---|"]
    amplifiers = ((result["offsets"]["opamp_offset"], "offset", "qc_opamp"),
                  (result["offsets"]["buffer_offset"], "offset", "qc_buffer"),
                  (result["curvature"], "offset", "qc_curvature, dV loop"),
                  (result["curvature"], "rf_offset", "qc_curvature, VBE/R_F loop"))
    for (seeds_off, table), stem, block in amplifiers:
        values = by_temperature(table, stem, "mv")
        cells = [f"{column.mean():+.3f} ± {column.std(ddof=1):.3f} mV" for column in values.T]
        slope = 1e3 * (values[:, 2] - values[:, 0]) / (TEMPERATURES[2] - TEMPERATURES[0])
        lines.append(f"| {block} | {len(seeds_off)} | {' | '.join(cells)} | {slope.mean():+.3f} ± {slope.std(ddof=1):.3f} uV/C |")
    lines += ["", "Each entry is the mean ± one sigma. " + offset_verdicts(result), ""]

    seeds_curvature, curvature = result["curvature"]
    seeds_array, array = result["array"]
    lines += ["The same curvature run gave the error of the copy of the Rb current into REF and that of QF's emitter "
              "current against the R_F current, which holds QF's feed, its dV/Rb sink and its base-current return. "
              "The array run (bench/mc/array_error.sp, see section 6) gave the VBE difference of QO and QF at one "
              "current, whose spread adds to dV. The table below gives the mean and sigma of each.", "",
              "| Error | Samples | -40 C | 27 C | 125 C |",
              "|---|---|---|---|---|"]
    for table, stem, unit, name, count in ((curvature, "copy", "pct", "Copy into REF against Rb", len(seeds_curvature)),
                                           (curvature, "feed", "pct", "QF emitter current against R_F", len(seeds_curvature)),
                                           (array, "dv", "mv", "V(S0) - V(CE), QO against QF", len(seeds_array))):
        symbol = "%" if unit == "pct" else "mV"
        cells = [f"{column.mean():+.3f} ± {column.std(ddof=1):.3f} {symbol}" for column in by_temperature(table, stem, unit).T]
        lines.append(f"| {name} | {count} | {' | '.join(cells)} |")
    lines += ["", "Each entry is the mean ± one sigma. QF's emitter current carries its own base current on top of the "
              "R_F current, which is its mean.", ""]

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

    lines += return_section(result)

    weight = result["weights"]
    lines += ["## 6. Error left after the trim", "",
              "Each block error above was taken to VREF through the equations of the model on the typical card "
              f"(model/{TYPICAL_CARD.name}, see section 7), at code 1000 and 3.3 V. At 27 C an op-amp offset reaches "
              f"VREF times {weight['core_offset']:.2f}, a buffer offset times the gain of {weight['buffer_offset']:.4f}, "
              f"an array error at REF times {weight['array']:.4f} and an error across Rb (the dV loop's offset, the "
              f"copy and QF's current) times {weight['correction']:.3f}, and a PTAT gain error of 1 % moves VREF by "
              f"{weight['gain'] * 1e-2 * 1e3:.2f} mV. The 27 C trim moves VREF by whole code steps, and a step grows "
              "with temperature as the PTAT and correction currents through it do, so the trim removes the part of "
              "an error that has the step's shape, and the rest stays as a tilt. The table below gives, for each source, "
              "the sigma of its error at 27 C and the sigma of what is left at 125 C minus what is left at -40 C, in "
              "the order of the latter. The array entry is V(S0) + (R1/R0) (V(A1) - V(B1)) of qc_array fed by ideal "
              "PTAT currents (bench/mc/array_error.sp), less its mean over the samples, and the correction pair "
              "entry is V(S0) - V(CE) of the same run.", "",
              "| Source | Sigma at 27 C | Sigma of the tilt left |",
              "|---|---|---|"]
    for name, (at_27, tilt) in sorted(result["errors"].items(), key=lambda item: -item[1][1]):
        lines.append(f"| {name} | {at_27:.2f} mV | {tilt:.2f} mV |")
    lines.append("")
    lines += model_section(result, model)
    return "\n".join(lines)


RETURNS = (("ret_a1", "fed_a", "A1 (stack A)"), ("ret_b1", "fed_b", "B1 (stack B)"),
           ("ret_s0", "fed_a", "S0 (stack A)"))


def bench_rows(bench):
    """Budget of each row of the mismatch configuration on a bench, by figure."""
    data = tomllib.loads((ROOT / CONFIG).read_text())
    rows = {row["figure"].split(".", 1)[1]: row for row in data.get("spec", [])
            if row.get("figure", "").startswith(f"{bench}.")}
    if not rows:
        raise MeasureError(f"{CONFIG}: no row on the {bench} bench")
    return rows


def offset_verdicts(result):
    """A sentence on each sigma row of the offset benches, met or missed."""
    tables = {"opamp_offset": result["offsets"]["opamp_offset"][1],
              "buffer_offset": result["offsets"]["buffer_offset"][1],
              "curvature_offset": result["curvature"][1]}
    sentences = []
    for bench, table in tables.items():
        for figure, row in sorted(bench_rows(bench).items()):
            if figure not in table:
                raise MeasureError(f"{bench}: the row {row['name']} holds {figure}, which the records lack")
            sigma = float(table[figure].std(ddof=1))
            verdict = "meets it" if sigma <= float(row["max"]) else "misses it"
            unit = row.get("unit", "")
            sentences.append(f"Row {row['name']} holds the sigma of {figure} within {float(row['max']):g} {unit}, "
                             f"and {verdict} at {sigma:.3f} {unit}.")
    return " ".join(sentences)


def return_section(result):
    seeds, table = result["returns"]
    lines = ["## 5. Base-current returns", "",
             "The qc_mirrors sources were held at the core's node voltages as in section 4, and the replica base "
             "currents were fed into BA and BB from ideal sources of the size that the whole circuit gives at tt and "
             "3.3 V (bench/mc/return_ratio.sp). Each return is the held node's current with the base currents fed, "
             "less that with them off, over the core current I, so a return that delivers exactly its fed current "
             "reads the fed share. The table below gives the mean and sigma of each return over "
             f"{len(seeds)} samples, with the fed share in parentheses.", "",
             "| Return at | -40 C | 27 C | 125 C |",
             "|---|---|---|---|"]
    for stem, fed, name in RETURNS:
        cells = []
        for point in POINTS:
            values = table[f"{stem}_{point}_pct"]
            cells.append(f"{values.mean():.2f} ± {values.std(ddof=1):.3f} % ({table[f'{fed}_{point}_pct'].mean():.2f} %)")
        lines.append(f"| {name} | {' | '.join(cells)} |")
    lines += ["", "Each entry is a share of I.", ""]

    rows = bench_rows("return_ratio")
    verdicts = []
    for figure, row in sorted(rows.items()):
        if figure not in table:
            raise MeasureError(f"return_ratio: the row {row['name']} holds {figure}, which the records lack")
        sigma = float(table[figure].std(ddof=1))
        verdicts.append((row["name"], sigma, float(row["max"]), sigma <= float(row["max"])))
    limits = sorted({limit for _, _, limit, _ in verdicts})
    missed = " ".join(f"Row {name} misses it, at {sigma:.3f} %." for name, sigma, _, met in verdicts if not met)
    lines += [f"The rows {', '.join(name for name, *_ in verdicts)} hold the sigma of each return at 27 C within "
              f"{' and '.join(f'{limit:g}' for limit in limits)} % of I, the architecture's limit for replica and "
              "mirror errors. " + (missed or "Every row is met."), ""]
    return lines


# ---------------------------------------------------------------------------
# Model section and histogram
# ---------------------------------------------------------------------------

# Name, instance parameters, scale and unit of the value and of the slope
# Name, scale and unit of the value and of the slope of each term
TERMS = {
    "core_offset": ("qc_opamp input offset", 1e3, "mV", 1e6, "uV/C"),
    "buffer_offset": ("qc_buffer input offset", 1e3, "mV", 1e6, "uV/C"),
    "gain": ("PTAT gain, output-branch and stack sources", 1e2, "%", 1e6, "ppm/C"),
    "array": ("PNP array and R1/R0 (qc_array)", 1e3, "mV", 1e6, "uV/C"),
    "pair": ("Correction pair QO and QF (qc_array), across Rb", 1e3, "mV", 1e6, "uV/C"),
    "correction": ("qc_curvature errors, across Rb", 1e3, "mV", 1e6, "uV/C"),
    "return_gain": ("Returns at A1 and B1, PTAT gain", 1e2, "%", 1e6, "ppm/C"),
    "return_array": ("Return at S0, output VBE", 1e3, "mV", 1e6, "uV/C"),
}


def transistor_tc(result):
    """Trimmed box TC of the transistor samples at each sweep supply and the worse of the two, by seed."""
    seeds = {}
    values = {}
    for vdd in SWEEP_SUPPLIES:
        seeds[vdd], table = result["trim"][f"{vdd:.1f}"]
        values[vdd] = table["tc_ppm"]
    first, second = SWEEP_SUPPLIES
    if seeds[first] != seeds[second]:
        raise MeasureError("trim: the samples at 3.0 and 5.5 V are not the same seeds")
    values["worse"] = statistics.worse_of(values[first], values[second])
    return values


def model_tc(parts):
    values = {vdd: parts[name] for vdd, name in zip(SWEEP_SUPPLIES, RESULTS[3:])}
    values["worse"] = statistics.worse_of(*(values[vdd] for vdd in SWEEP_SUPPLIES))
    return values


def supply_label(key):
    return "Worse of the two" if key == "worse" else f"{key:.1f} V"


def model_section(result, model):
    run, parts, typical_tc = model
    decks = -(-run["parts"] // run["parts_per_deck"])
    groups = result["groups"]
    lines = ["## 7. Box TC after trim, model", "",
             f"{run['parts']:,} parts of the behavioural model (model/quellcurve.va, compiled by OpenVAF) were run on "
             f"the typical card of `make model` (model/{TYPICAL_CARD.name}, {run['card_run']}), on which the part "
             f"without mismatch trims to {typical_tc:.1f} ppm/C at the worse of 3.0 and 5.5 V. Each part carries its "
             "own draw of the mismatch terms below as instance parameters. Every part was trimmed by the project's "
             "trim routine at 27 C and 3.3 V on its VREF at each code, held at that code and swept from -40 to 125 C "
             "in 5 C steps at 3.0 and at 5.5 V. The model stage of scripts/mc.py (`make mc`, or "
             f"`python scripts/mc.py --model` alone) ran at commit {run['commit']}, in {decks} decks of "
             f"{run['parts_per_deck']:,} parts on {run['processes']} ngspice processes of one thread each, and took "
             f"{run['seconds']:.0f} s.", "",
             "Each term was taken from the per-sample records of sections 3 to 6 at -40, 27 and 125 C, less its mean "
             "over the samples, because the systematic part is already in the fitted model. The op-amp offset is "
             "INP minus INM and the buffer offset FB minus INP, and the model multiplies the latter by the buffer's "
             "gain. The gain term is the output-branch source's ratio error plus the stack sources' "
             "(A0 + A1 - B0) / (2 ln 8), since a higher A0 or A1 source raises V(A1) and a higher B0 source raises "
             "V(B1), each by VT times its relative error. The returns add to two of the terms in the same way. Their "
             "errors at A1 and B1, over I, give the gain error (A1 - B1) / (2 ln 8). Their error at S0 moves the "
             "output VBE by VT times the error over the emitter current of QO, which is I plus its own return, and "
             "adds at REF as the array term does. The correction's errors add to the voltage across Rb, whose "
             "current R1 carries: the dV loop's offset itself, the copy's error times that voltage, and, with the "
             "opposite sign, VT times QF's current error and times the VBE/R_F loop's offset over V(S0), both of "
             "which raise VBE(QF). The pair's VBE difference adds to dV as it stands. Each sample's term was "
             "reduced to its value at 27 C and its slope by a least-squares line, and the parts were drawn from a "
             "normal distribution with each group's own covariance of values and slopes. The array and pair terms "
             "come from one run of qc_array and share QO, so they were drawn together "
             f"(values at 27 C correlated by {groups['array']['correlation']:+.2f}), and the pair was added to "
             "draw_correction. The gain and S0 parts of the returns share the stack-A sink, so they were drawn "
             f"together (correlated by {groups['returns']['correlation']:+.2f}) and added to draw_gain and "
             f"draw_array. The groups are independent, drawn from seed {run['seed']} of numpy's default generator. "
             "The block benches drew their own circuits, so one seed in two benches is not one part. The table "
             "below gives the terms, the sigmas drawn, and the RMS of what the straight line leaves out, also as a "
             "share of the term's RMS.", "",
             "| Term | Added to | Samples | Sigma at 27 C | Sigma of slope | Correlation | "
             "Drawn at 27 C | Drawn slope | Left by the line |",
             "|---|---|---|---|---|---|---|---|---|"]
    for _, members in statistics.GROUPS:
        for term, parameter in members:
            figures = result["terms"][term]
            name, scale, unit, slope_scale, slope_unit = TERMS[term]
            value_name, slope_name = statistics.draw_names(term)
            drawn = parts[value_name].std(ddof=1) * scale
            drawn_slope = parts[slope_name].std(ddof=1) * slope_scale
            lines.append(f"| {name} | {', '.join(statistics.draw_names(parameter))} | {figures['samples']} | "
                         f"{figures['sigma'] * scale:.3f} {unit} | {figures['slope_sigma'] * slope_scale:.3f} {slope_unit} | "
                         f"{figures['correlation']:+.2f} | {drawn:.3f} {unit} | {drawn_slope:.3f} {slope_unit} | "
                         f"{figures['left_rms'] * scale:.4f} {unit} ({figures['left_share'] * 100:.1f} %) |")
    lines.append("")

    model_values = model_tc(parts)
    codes = parts["code"].astype(int)
    lines += ["The table below gives the trimmed box TC of the model parts and its yield against "
              f"{TC_LIMIT:.0f} ppm/C. The last row takes the worse of the two sweeps of each part.", "",
              "| Sweep supply | Parts | Mean | Sigma | 99.9th percentile | Highest | Yield | Codes |",
              "|---|---|---|---|---|---|---|---|"]
    for key, values in model_values.items():
        stats = statistics.tc_summary(values, TC_LIMIT)
        lines.append(f"| {supply_label(key)} | {stats['n']:,} | {stats['mean']:.1f} | {stats['sigma']:.2f} | "
                     f"{stats['p999']:.1f} | {stats['max']:.1f} | {stats['yield'] * 100:.1f} % | "
                     f"{codes.min()} to {codes.max()} |")
    lines += ["", "The TC figures are in ppm/C.", ""]

    _, transistor_vref = result["vref"]
    untrimmed = {"Transistors (section 1)": transistor_vref["vref_v"], "Model": parts["vref_untrimmed_v"]}
    lines += ["The table below holds VREF at code 1000, 27 C and 3.3 V before trim, the model parts against the "
              "transistor samples of section 1.", "",
              "| Source | Samples | Mean | Sigma |",
              "|---|---|---|---|"]
    for name, values in untrimmed.items():
        stats = summary(values)
        lines.append(f"| {name} | {stats['n']:,} | {stats['mean']:.4f} V | {stats['sigma'] * 1e3:.2f} mV |")
    lines.append("")

    transistor_values = transistor_tc(result)
    lines += ["The table below holds the model against the transistor samples of section 2, whose seeds are the same "
              "parts at both supplies. The standard error of the transistor mean is its sigma over the square root "
              "of the sample count, and that of its sigma is the sigma over the square root of twice one less than "
              "the count.", "",
              "| Sweep supply | Transistor samples | Transistor mean | Transistor sigma | Model mean | Model sigma | "
              "Mean difference | Sigma difference |",
              "|---|---|---|---|---|---|---|---|"]
    comparison = {}
    for key in model_values:
        ours = statistics.tc_summary(model_values[key], TC_LIMIT)
        theirs = statistics.tc_summary(transistor_values[key], TC_LIMIT)
        mean_error = theirs["sigma"] / np.sqrt(theirs["n"])
        sigma_error = theirs["sigma"] / np.sqrt(2 * (theirs["n"] - 1))
        comparison[key] = (ours, theirs, mean_error, sigma_error, model_values[key], transistor_values[key])
        lines.append(f"| {supply_label(key)} | {theirs['n']} | {theirs['mean']:.1f} | {theirs['sigma']:.2f} | "
                     f"{ours['mean']:.1f} | {ours['sigma']:.2f} | "
                     f"{ours['mean'] - theirs['mean']:+.1f} ({(ours['mean'] - theirs['mean']) / mean_error:+.1f} SE) | "
                     f"{ours['sigma'] - theirs['sigma']:+.2f} ({(ours['sigma'] - theirs['sigma']) / sigma_error:+.1f} SE) |")
    lines += ["", "SE is the standard error of the transistor figure.", ""]
    lines += agreement_text(comparison, summary(parts["vref_untrimmed_v"]), summary(transistor_vref["vref_v"]))
    lines += ["The figure doc/tc_histogram.png shows the worse of the two sweeps of every model part, with the "
              "transistor samples overlaid, from the runs named above.", ""]
    return lines


def agreement_text(comparison, model_vref, transistor_vref):
    from scipy.stats import ks_2samp

    ours, theirs, mean_error, sigma_error, model_values, transistor_values = comparison["worse"]
    p_value = ks_2samp(transistor_values, model_values).pvalue
    mean_off = (ours["mean"] - theirs["mean"]) / mean_error
    sigma_off = (ours["sigma"] - theirs["sigma"]) / sigma_error
    lines = [f"Taking the worse sweep of each part, the model's mean is {ours['mean']:.1f} ppm/C against "
             f"{theirs['mean']:.1f} ppm/C and its sigma {ours['sigma']:.2f} against {theirs['sigma']:.2f} ppm/C, "
             f"{mean_off:+.1f} and {sigma_off:+.1f} standard errors of the transistor figures. A two-sample "
             f"Kolmogorov-Smirnov test of the {theirs['n']} transistor samples against the model parts gives "
             f"p = {p_value:.2f}, so the samples "
             + ("do not tell the two distributions apart" if p_value >= 0.05 else "differ from the model's distribution")
             + " at the 5 % level.", ""]

    model_sigma, transistor_sigma = model_vref["sigma"], transistor_vref["sigma"]
    vref_off = (model_sigma - transistor_sigma) / (transistor_sigma / np.sqrt(2 * (transistor_vref["n"] - 1)))
    if model_sigma < transistor_sigma and ours["sigma"] < theirs["sigma"]:
        missing = np.sqrt(transistor_sigma ** 2 - model_sigma ** 2)
        lines += [f"The model is narrower than the transistors both after trim and before it (VREF sigma "
                  f"{model_sigma * 1e3:.2f} against {transistor_sigma * 1e3:.2f} mV over {transistor_vref['n']} "
                  f"samples, {vref_off:+.1f} standard errors). "
                  + ("Neither difference reaches two standard errors, but both point the same way. If they are real, a"
                     if max(abs(vref_off), abs(sigma_off)) < 2 else "A")
                  + " source of about "
                  f"{missing * 1e3:.1f} mV sigma at VREF (the quadrature difference before trim) lies in the whole "
                  "circuit and in no block bench. The block benches leave out the start-up, the bias currents of the "
                  "amplifiers (ideal 1 uA sources in their benches), the replica PNPs' own mismatch (the return "
                  "bench feeds the nominal base currents) and that of R_F and Rb against R0 and R1 (ideal in the "
                  "curvature bench, idle in the array bench). The array term also takes the stack PNPs at ideal "
                  "currents, so the change of output current that their 2 dVBE error causes is missing, about 5 % of "
                  "that part. A source of this kind adds to the trimmed-TC spread as the buffer offset does, so the "
                  "model's 99.9th percentile and yield err on the optimistic side.", ""]
    else:
        lines += [f"Before trim the model's VREF sigma is {model_sigma * 1e3:.2f} against {transistor_sigma * 1e3:.2f} "
                  f"mV over {transistor_vref['n']} transistor samples, {vref_off:+.1f} standard errors.", ""]
    return lines


def histogram(result, model, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run, parts, _ = model
    model_values = model_tc(parts)["worse"]
    transistor_values = transistor_tc(result)["worse"]
    bins = np.arange(np.floor(model_values.min()), np.ceil(max(model_values.max(), transistor_values.max())) + 1, 1.0)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.hist(model_values, bins=bins, density=True, color="tab:blue", alpha=0.6,
              label=f"model, {len(model_values):,} parts")
    axes.hist(transistor_values, bins=bins[::3], density=True, histtype="step", color="black", linewidth=1.2,
              label=f"transistors, {len(transistor_values)} samples")
    axes.plot(transistor_values, np.zeros_like(transistor_values), "|", color="black", markersize=12)
    axes.axvline(TC_LIMIT, color="tab:red", linestyle="--", linewidth=1.2, label=f"limit, {TC_LIMIT:.0f} ppm/C")
    axes.set_xlabel("Box TC after trim, worse of 3.0 and 5.5 V (ppm/C)")
    axes.set_ylabel("Density (1/(ppm/C))")
    axes.set_title(f"tt, trimmed at 27 C and 3.3 V (model at commit {run['commit']}, seed {run['seed']})", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "scripts/mc.py"})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    stage = parser.add_mutually_exclusive_group()
    stage.add_argument("--report", action="store_true", help="read the runs in build/mc, run nothing")
    stage.add_argument("--model", action="store_true", help="run only the model parts, on the records in build/mc")
    parser.add_argument("--benches", nargs="+", choices=BENCHES, default=BENCHES, help="run only these benches")
    parser.add_argument("-j", dest="cores", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    if not (args.report or args.model):
        for bench in args.benches:
            print(f"mc: {bench}", flush=True)
            simulate(bench, args.cores)
    missing = [bench for bench in BENCHES if not (OUT / f"{bench}.seconds").is_file()]
    if missing:
        raise SystemExit(f"mc: build/mc holds no finished run of {', '.join(missing)}")
    minutes = sum(float((OUT / f"{bench}.seconds").read_text()) for bench in BENCHES) / 60
    try:
        result = records()
        if not args.report:
            print(f"mc: model, {PARTS} parts", flush=True)
            run = run_model(result, args.cores)
            print(f"mc: model parts took {run['seconds']:.0f} s", flush=True)
        model = model_records()
        DOC.write_text(document(result, model, minutes))
        histogram(result, model, HISTOGRAM)
    except (MeasureError, SimulationError, ValueError) as error:
        raise SystemExit(f"mc: {error}") from None
    print(f"mc: wrote {DOC.relative_to(ROOT)} and {HISTOGRAM.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
