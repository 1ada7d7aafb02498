#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py: fit, compile and check the behavioural model
# ---------------------------------------------------------------------------
"""Simulates the blocks of quellcurve at the corner, fits the parameters of
model/quellcurve.va to them, compiles it with OpenVAF and compares its
VREF(T) at code 1000 with the whole circuit's.

Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set. `make model` runs it through signoff at the locked corners
and keeps each parameter card and the typical comparison. Exits non-zero
when a simulation, the fit or the compile fails.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from qc import model  # noqa: E402
from qc.measure import MeasureError, box_tc_ppm  # noqa: E402
from qc.ngspice import (Core, Session, SimulationError, compile_osdi, pin_deck, run_folder,  # noqa: E402
                        signoff_environment, top_deck)
from qc.trim import TRIM_VDD, search_and_hold  # noqa: E402

NAME = "model_bench"
SUPPLIES = (3.0, 3.3, 5.5)
UNTRIMMED = 8
OPEN = 15
TRIM_TEMP = 27
VA_SOURCE = ROOT / "model/quellcurve.va"

# Stand-in for qc_opamp in the core run. It holds VB on A1 to about 1 uV,
# and the amplifier's own offset is a term of the model from its own run.
LOOP_GAIN = 1e5
PG_BELOW_VDD = 1.4

# Level of the amplifiers' bias pins in the core run, an NMOS diode's VGS
BIAS_PIN = 0.9

# Least bias current of a core run in its wanted state, against a 1 uA design
BIAS_LEAST = 0.3e-6

# Largest distance of CX and CF from S0 in a closed correction loop
CORRECTION_WINDOW = 0.02


def temperature_table(celsius, values):
    """A pwl of temperature, for B sources that follow the core run."""
    return "pwl(temper, " + ", ".join(f"{t:g}, {v:.10g}" for t, v in zip(celsius, values)) + ")"


def include_lines(header, netlist):
    return f".include {header}\n.include {netlist}"


# ---------------------------------------------------------------------------
# Core: qc_startup, qc_mirrors, qc_array, qc_curvature and qc_trim, loop closed
# ---------------------------------------------------------------------------

CORE_VECTORS = ["v(S0)", "v(A1)", "v(B1)", "v(VB)", "v(REF)", "v(S4)", "i(vprobe_vb)", "i(vprobe_ref)", "v(PG)",
                "i(vprobe_cor)", "v(CX)", "v(CE)", "i(vprobe_cx)", "v(CF)", "i(vprobe_ibc)", "v(S3)"]


def core_deck(includes):
    return f"""* quellcurve core with its sources and curvature correction
{includes}
vsup   VDD 0 dc {TRIM_VDD}
vt0    T0  0 dc 0
vt1    T1  0 dc 0
vt2    T2  0 dc 0
vt3    T3  0 dc {TRIM_VDD}
xstartup VDD 0 PG A1 IBO IBB IBCS qc_startup
xmirrors VDD 0 PG A0 A1 VBM B0 B1 REFM S0 RA RB BA BB qc_mirrors
xarray 0 A0 A1 B0 B1 VB REF S0 S1 S2 S3 S4 RA RB BA BB CF CXA CE CR CB qc_array
xcurv  VDD 0 IBC S0 REFC CF CX CE CR CB FG FG XG XG qc_curvature
xtrim  VDD 0 T0 T1 T2 T3 S0 S1 S2 S3 S4 qc_trim

* current probes between sources and array
vprobe_vb  VBM  VB  0
vprobe_ref REFM REF 0
vprobe_cor REFC REF 0
vprobe_cx  CX   CXA 0
vprobe_ibc IBCS IBC 0

* The amplifiers' bias pins are held near their diodes' level. Their runs
* take the bias cell's current from the probe into qc_curvature, because all
* three outputs are copies of one unit.
vibo   IBO 0 dc {BIAS_PIN}
vibb   IBB 0 dc {BIAS_PIN}

* loop amplifier, bounded so that no sweep point can run away
bloop  PG 0 v = v(VDD) - {PG_BELOW_VDD} + tanh({LOOP_GAIN:g} * (v(VB) - v(A1)))
.nodeset v(PG)={TRIM_VDD - PG_BELOW_VDD}
.end
"""


def run_core(folder, includes):
    """A sweep at code 1000, then code 1111 at each supply at 27 C.

    Code 1000 leaves the 8-step segment open, which gives the step. At ss a
    sweep at code 1111 did not find its first point from scratch, so code
    1111 is only reached from a solved point of code 1000.
    """
    deck = folder / "core.sp"
    deck.write_text(core_deck(includes))
    record = folder / f"core_{UNTRIMMED:04b}.data"
    with Session(deck, folder / "core.log", NAME) as session:
        core = Core(session)
        core.set_code(UNTRIMMED)
        session.command(model.sweep_command(record, CORE_VECTORS))
        sweep = model.read_sweep(record, len(CORE_VECTORS))
        session.command(f"option temp={TRIM_TEMP}\nop")
        core.set_code(OPEN)
        supply = []
        for vdd in SUPPLIES:
            core.set_supply(vdd)
            session.command(f"op\nwrdata {folder / 'core_point.data'} v(REF)")
            supply.append(model.read_point(folder / "core_point.data"))
    return sweep, np.array(supply)


def check_core_state(celsius, vectors):
    """The core run must be the wanted state: VB on A1, 2 dVBE within 3 % of 2 VT ln 8 and both correction loops closed."""
    s0, a1, b1, vb = vectors[:4]
    i_cor, cx, ce, cf, bias = vectors[9], vectors[10], vectors[11], vectors[13], vectors[14]
    difference = (a1 - b1) / (2 * model.thermal_voltage(celsius) * model.LN8) - 1
    if np.max(np.abs(difference)) > 0.03 or np.max(np.abs(vb - a1)) > 1e-4 or np.min(s0) < 0.3:
        raise SimulationError(f"{NAME}: the core run is not in its wanted state "
                              f"(2 dVBE error up to {np.max(np.abs(difference)) * 100:.2f} %, "
                              f"VB - A1 up to {np.max(np.abs(vb - a1)) * 1e3:.3f} mV)")
    # A correction loop out of its state leaves CX or CF far from S0, or no
    # current into REF. Both offsets are a few mV at most.
    if np.max(np.abs(cx - s0)) > CORRECTION_WINDOW or np.max(np.abs(cf - s0)) > CORRECTION_WINDOW \
            or np.min(i_cor) <= 0 or np.min(s0 - ce) <= 0:
        raise SimulationError(f"{NAME}: a correction loop of the core run is not in its wanted state "
                              f"(CX - S0 up to {np.max(np.abs(cx - s0)) * 1e3:.2f} mV, CF - S0 up to "
                              f"{np.max(np.abs(cf - s0)) * 1e3:.2f} mV, least current into REF "
                              f"{np.min(i_cor) * 1e9:.2f} nA)")
    if np.min(bias) < BIAS_LEAST:
        raise SimulationError(f"{NAME}: the bias cell of the core run gives {np.min(bias) * 1e6:.3f} uA, "
                              f"below {BIAS_LEAST * 1e6:.1f} uA")


# ---------------------------------------------------------------------------
# Amplifier, buffer and trim switch runs
# ---------------------------------------------------------------------------

def opamp_deck(includes, celsius, a1, pg_drop, bias):
    # The return copies the core at DC, 0.5 V/V from PG to the input
    # difference, and holds OUT at the core's PG, so the input difference is
    # the offset at the core's own common mode.
    return f"""* qc_opamp offset at the core's operating point
{includes}
vsup   VDD 0 dc {TRIM_VDD}
bref   VDD IB i = {temperature_table(celsius, bias)}
xamp   VDD 0 INP INM OUT IB qc_opamp
binm   INM 0 v = {temperature_table(celsius, a1)}
bpg    PGSET 0 v = v(VDD) - {temperature_table(celsius, pg_drop)}
eret   INP INM OUT PGSET -0.5
.end
"""


def buffer_deck(includes, celsius, ref, bias):
    return f"""* qc_buffer offset and gain at the core's REF
{includes}
vsup   VDD 0 dc {TRIM_VDD}
bref   VDD IB i = {temperature_table(celsius, bias)}
binp   INP 0 v = {temperature_table(celsius, ref)}
xbuf   VDD 0 INP OUT IB qc_buffer
cload  OUT 0 10p
.end
"""


BUFFER_VECTORS = ["v(xbuf.FB)-v(INP)", "v(OUT)/v(xbuf.FB)"]


def trim_deck(includes, celsius, s0, current):
    # Every pin low closes every switch, and the core's output current runs
    # through all four in series down to S0, held at the core's own V(S0).
    return f"""* qc_trim closed switches
{includes}
vsup   VDD 0 dc {TRIM_VDD}
xtrim  VDD 0 0 0 0 0 S0 S1 S2 S3 S4 qc_trim
bs0    S0 0 v = {temperature_table(celsius, s0)}
bfeed  0 S4 i = {temperature_table(celsius, current)}
.end
"""


def run_supply_sweeps(folder, name, deck_text, vectors):
    """One temperature sweep at each supply; returns the vectors by supply."""
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    results = {}
    with Session(deck, folder / f"{name}.log", NAME) as session:
        for vdd in SUPPLIES:
            session.command(f"alter vsup dc = {vdd}")
            record = folder / f"{name}_{vdd:.1f}.data"
            session.command(model.sweep_command(record, vectors))
            results[vdd] = model.read_sweep(record, len(vectors))
    return results


# ---------------------------------------------------------------------------
# Whole circuit and model at code 1000
# ---------------------------------------------------------------------------

def run_on_pins(folder, name, deck_text):
    """VREF against temperature at 3.3 V and code 1000, and VREF at 27 C at every supply."""
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    with Session(deck, folder / f"{name}.log", NAME) as session:
        core = Core(session)
        core.set_supply(TRIM_VDD)
        core.set_code(UNTRIMMED)
        session.command(model.sweep_command(folder / f"{name}_sweep.data", ["v(VREF)"]))
        celsius, (vref,) = model.read_sweep(folder / f"{name}_sweep.data", 1)
        session.command(f"option temp={TRIM_TEMP}")
        by_supply = {}
        for vdd in SUPPLIES:
            core.set_supply(vdd)
            by_supply[vdd] = core.vref()
    return celsius, vref, by_supply


def model_deck(card, osdi):
    includes = f".include {card}\n.control\npre_osdi {osdi}\n.endc"
    return pin_deck("quellcurve behavioural model", includes, f"nref  VDD 0 T0 T1 T2 T3 VREF {model.MODEL_NAME}",
                    TRIM_VDD)


def model_trimmed_tc(folder, card, osdi):
    """The model trimmed once at 27 C and 3.3 V, then swept at 3.0 and 5.5 V."""
    deck = folder / "model_trim.sp"
    deck.write_text(model_deck(card, osdi))
    worst = 0.0
    with Session(deck, folder / "model_trim.log", NAME) as session:
        session.command(f"option temp={TRIM_TEMP}")
        for vdd in (SUPPLIES[0], SUPPLIES[-1]):
            chosen, _ = search_and_hold(Core(session), vdd)
            record = folder / f"model_trim_{vdd:.1f}.data"
            session.command(model.sweep_command(record, ["v(VREF)"]))
            celsius, (vref,) = model.read_sweep(record, 1)
            worst = max(worst, box_tc_ppm(celsius, vref))
            session.command(f"option temp={TRIM_TEMP}")
    return chosen, worst


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def fit(folder, includes):
    """Runs every block and fits the model's parameters; returns them and the fit residuals."""
    sweep, core_supply = run_core(folder, includes)
    check_core_state(*sweep)
    celsius, (s0, a1, b1, vb, ref, s4, i_vb, i_ref, pg, i_cor, cx, ce, i_rb, cf, bias, s3) = sweep

    parameters = {"tnom": model.TNOM, "vdd_nominal": TRIM_VDD}
    residuals = {}

    # output VBE and core difference
    values, residuals["vbe_mv"] = model.fit_vbe(celsius, s0)
    parameters.update(values)
    values, residuals["core_difference_mv"] = model.fit_core_difference(celsius, a1 - b1)
    parameters.update(values)

    # output current against R0 current
    parameters["k0"], slope, residuals["current_ratio_ppm"] = model.fit_line(celsius, i_ref / i_vb, what="current ratio")
    parameters["k1"] = slope

    # resistors of the drawn array against R0; R1 carries the output
    # branch's current and the correction's
    r0 = (vb - b1) / i_vb
    fixed = (ref - s4) / (i_ref + i_cor) / r0
    step = (s4 - s3) / 8 / (i_ref + i_cor) / r0
    for index, value in enumerate(model.tabulate(celsius, fixed, what="R1 above S4 against R0")):
        parameters[f"fixed_{index}"] = value
    for index, value in enumerate(model.tabulate(celsius, step, what="trim step against R0")):
        parameters[f"step_{index}"] = value
    residuals["table_ppm"] = max(
        np.max(np.abs(model.interpolate_table(celsius, model.tabulate(celsius, values)) / values - 1))
        for values in (fixed, step))
    parameters["r0"], parameters["r0_tc1"], parameters["r0_tc2"], residuals["r0_ppm"] = \
        model.fit_quadratic(celsius, r0, what="R0")

    # correction current times R0, and Rb against R0
    values, residuals["correction_mv"] = model.fit_correction(celsius, i_cor * r0)
    parameters.update(values)
    parameters["rb_ratio"], parameters["rb_ratio_slope"], residuals["rb_ratio_ppm"] = \
        model.fit_line(celsius, (cx - ce) / i_rb / r0, what="Rb against R0")

    # op-amp offset at the core's common mode and PG
    opamp = run_supply_sweeps(folder, "opamp", opamp_deck(includes, celsius, a1, TRIM_VDD - pg, bias), ["v(INP)-v(INM)"])
    parameters["core_offset"], parameters["core_offset_slope"], residuals["core_offset_uv"] = \
        model.fit_line(celsius, opamp[TRIM_VDD][1][0], what="op-amp offset")

    # buffer offset at its input and gain, at the core's REF
    buffer = run_supply_sweeps(folder, "buffer", buffer_deck(includes, celsius, ref, bias), BUFFER_VECTORS)
    parameters["buffer_offset"], parameters["buffer_offset_slope"], residuals["buffer_offset_uv"] = \
        model.fit_line(celsius, buffer[TRIM_VDD][1][0], what="buffer offset")
    parameters["buffer_gain"], parameters["buffer_gain_slope"], residuals["buffer_gain_ppm"] = \
        model.fit_line(celsius, buffer[TRIM_VDD][1][1], what="buffer gain")

    # closed switches at every supply
    switch = run_supply_sweeps(folder, "switch", trim_deck(includes, celsius, s0, i_ref + i_cor),
                               ["v(S1)-v(S0)", "v(S2)-v(S1)", "v(S3)-v(S2)", "v(S4)-v(S3)"])
    points = [(t, vdd, np.mean([drop[index] for drop in switch[vdd][1]]) / (i_ref + i_cor)[index])
              for vdd in SUPPLIES for index, t in enumerate(switch[vdd][0])]
    values, residuals["switch_relative"] = model.fit_switch(*map(np.array, zip(*points)))
    parameters.update(values)

    # signed supply slope at 27 C and at VREF: the core at code 1111, where
    # no switch is closed, and the two amplifiers' offsets, the op-amp's
    # through R1/R0, all through the buffer's gain
    gain_at_trim = parameters["k0"] * np.interp(TRIM_TEMP, celsius, fixed + 8 * step)
    supplies = np.array(SUPPLIES)
    core_slope = model.fit_line(supplies, core_supply, at=TRIM_VDD, what="core supply", least=3)[1]
    opamp_slope = model.fit_line(supplies, [np.interp(TRIM_TEMP, celsius, opamp[vdd][1][0]) for vdd in SUPPLIES],
                                 at=TRIM_VDD, what="op-amp supply", least=3)[1]
    buffer_slope = model.fit_line(supplies, [np.interp(TRIM_TEMP, celsius, buffer[vdd][1][0]) for vdd in SUPPLIES],
                                  at=TRIM_VDD, what="buffer supply", least=3)[1]
    parameters["supply_slope"] = parameters["buffer_gain"] * (core_slope + gain_at_trim * opamp_slope + buffer_slope)
    return parameters, residuals


# ---------------------------------------------------------------------------
# Compile, run and compare
# ---------------------------------------------------------------------------

def main():
    header = signoff_environment("SIGNOFF_HEADER", NAME)
    netlist = signoff_environment("SIGNOFF_NETLIST", NAME)
    folder = Path(signoff_environment("SIGNOFF_DIR", NAME))
    os.environ.update(run_folder(folder))
    includes = include_lines(header, netlist)

    # blocks and fit
    parameters, residuals = fit(folder, includes)
    card = folder / "quellcurve_parameters.spice"
    card.write_text(f"* quellcurve model parameters, written by scripts/model_bench.py at {folder.name}\n"
                    + model.parameter_card(parameters))

    # model and whole circuit
    osdi = compile_osdi(VA_SOURCE, folder, NAME)
    celsius, circuit, circuit_supply = run_on_pins(
        folder, "circuit", top_deck("quellcurve at code 1000", header, netlist, TRIM_VDD))
    model_celsius, behaviour, model_supply = run_on_pins(folder, "model", model_deck(card, osdi))
    if not np.array_equal(celsius, model_celsius):
        raise MeasureError(f"{NAME}: the model and circuit sweeps differ in temperature")
    code, model_tc = model_trimmed_tc(folder, card, osdi)
    error = (behaviour - circuit) * 1e3
    np.savetxt(folder / "comparison.data", np.column_stack([celsius, circuit, behaviour]),
               header="celsius circuit_v model_v", fmt="%.10g")

    # figures
    print(f"max_error_mv = {np.max(np.abs(error)):.4f}")
    print(f"mean_error_mv = {np.mean(error):.4f}")
    print(f"vref_v = {model_supply[TRIM_VDD]:.6f}")
    print(f"circuit_vref_v = {circuit_supply[TRIM_VDD]:.6f}")
    for vdd in (SUPPLIES[0], SUPPLIES[-1]):
        tag = f"{vdd:.1f}".replace(".", "v")
        print(f"vref_{tag}_v = {model_supply[vdd]:.6f}")
        print(f"circuit_vref_{tag}_v = {circuit_supply[vdd]:.6f}")
    print(f"tc_trimmed_ppm = {model_tc:.4f}")
    print(f"trim_code = {code}")
    for name, value in parameters.items():
        print(f"{name} = {value:.8g}")
    for name, value in residuals.items():
        print(f"residual_{name} = {value * (1e3 if name.endswith('_mv') else 1e6 if name.endswith(('_uv', '_ppm')) else 1):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
