<!-- ---------------------------------------------------------------------------
     README.md: quellcurve 1.24 V bandgap reference
     --------------------------------------------------------------------------- -->

# quellcurve

quellcurve is a 1.24 V bandgap reference hard block for SKY130 sensor-interface
chips. It is built from g5v0d10v5 transistors, sky130_fd_pr__pnp_05v5_W3p40L3p40
substrate PNPs, res_high_po resistors and cap_mim_m3_1 capacitors, runs from
one supply of 3.0 to 5.5 V over -40 to 125 C, and drives 10 pF. A 4-bit
ladder trims it at 27 C.

The core stacks two PNP levels in each branch at a 1:8 emitter ratio, so the
voltage across R0 is 2 VT ln 8 (107.5 mV at 27 C) and the op-amp offset
reaches VREF with a gain of R1/R0, about half that of a single-level core.
Replica PNPs at the stacks' current densities measure the base currents, and
cascoded mirrors return each one at the emitter of its own device, below any
resistor, so that the low PNP beta does not bend the PTAT term.

## 1. Block diagram

The blocks below are one subcircuit each in `cells/`, wired by the top cell
`quellcurve` (`cells/quellcurve.spice`).

```
 VDD ──┬──────────────┬──────────────────────────────┬───────────────┐
   qc_startup ──PG──► qc_mirrors: cascode PMOS sources on PG, replica
   (bias cell,          base-current sinks and cascoded returns
    current-sensing       │ A0 A1 B0 VB ▲ B1 REF S0 RA RB BA BB
    start-up)             ▼             │
    │IBO  │IBB        qc_array: stack A (2+2 units), stack B (16+16),
    ▼     │           R0 (VB to B1), R1 (REF to S4), segments S4..S0,
 qc_opamp │           output PNP at S0, replicas
 INP=VB, INM=A1,            S0..S4 ◄── qc_trim ◄── TRIM0..TRIM3
 OUT=PG   │
          └─────► qc_buffer (unity gain) ◄── REF ──► VREF (10 pF)
```

## 2. Results

The table below is spec/table.md of `signoff run signoff/quellcurve.toml`, run
by `make test` in a clean clone at commit c9c0775, on the schematic of every block (the core is not drawn yet).
The rows that name the extracted core are judged on the schematic until the
layout exists, and say so.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| VREF at 27 C, 3.3 V before trim | 1.21 to 1.27 | 1.2304 | V | sf | met on the schematic |
| Box TC -40 to 125 C after trim at 27 C | at most 35 | 31.42 | ppm/C | sf, 3.0 V | met on the schematic |
| Box TC after trim at typical (stretch) | at most 15 | 23.93 | ppm/C | tt | missed (stretch) |
| 2dVBE against 2 VT ln 8, -40 to 125 C | at most 1.5 | 1.237 | % | tt | met on the schematic |
| VREF sigma before trim, 60 samples | at most 10 | 6.34 | mV | tt, 27 C | met on the schematic |
| DC supply rejection 3.0 to 5.5 V | at least 55 | 76.1 | dB | ff | met on the schematic |
| Supply rejection at 100 kHz (stretch) | at least 25 | 17.5 | dB | ss | missed (stretch) |
| Supply current | at most 120 | 63.2 | uA | tt, 3.3 V, 27 C | met on the schematic |
| Phase margin, core loop | at least 45 | 63.6 | deg | ff, 125 C | met on the schematic |
| Phase margin, buffer into 10 pF | at least 45 | 60.6 | deg | ff, -40 C | met on the schematic |
| Settling to 1 % from a 20 us ramp | at most 100 | 46.6 | us | ss, -40 C | met on the schematic |
| Whole circuit, typical | 1.21 to 1.27 | 1.2315 | V | tt | met on the schematic |
| Whole circuit, every corner | 1.21 to 1.27 | 1.2243 | V | sf | met on the schematic |
| Model against extracted VREF(T) | at most 1.5 | | mV | | not built |

The figure doc/vref_temperature.png shows VREF after trim against temperature
at each corner and supply of the tc_trimmed row. It was written by
scripts/plot_vref.py from the trim bench's records of the same run.

The project's own rows from the design review (doc/design_review.rst) come
from the same run. All are met but one: with PG held at 0 V until 30 us, the
core takes 228 us to settle at ff, -40 C, 5.5 V (doc/failures). Every row not
met, and every part not built yet, is listed with its reason in
signoff/pending.

## 3. Pins

The top cell's ports are listed below.

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 3.0 to 5.5 V |
| VSS | supply | ground, the only substrate tie |
| TRIM0 to TRIM3 | input | trim code, TRIM3 the most significant; CMOS levels referred to VDD, a floating pin reads 0 |
| VREF | output | 1.24 V nominal, for up to 10 pF |

Code 1000 is the untrimmed code. Each code step moves VREF by 8 mV at 27 C, and
codes 0000 and 1111 lie 60 mV below and above the middle of the ladder. The
trim target is 1.2312 V, the VREF of least box TC at tt, 3.3 V, printed by
`make target`.

## 4. Use

On a fresh machine with the tools below, these two commands set up the Python
environment and run the design:

```
make sim CORNER=tt TEMP=-40     # VREF, supply current and trimmed code at one corner
make test                       # pytest, then signoff run on each configuration, then the pending list
```

`make sim` accepts the corners tt, ss, ff and sf, at a temperature from -40 to
125 C. `make tables` writes the gm/ID tables of both transistors to
build/tables/, and `make models` writes the kit sections that the block
testbenches in bench/blocks/ include.

## 5. Dependencies

- ngspice (45 is used here), on PATH.
- The SKY130 PDK (sky130A) under PDK_ROOT.
- Python 3 with venv. `make` installs numpy, scipy, pytest and matplotlib at
  the versions in requirements.txt into build/venv.
- `signoff`, the sign-off tool that the project needs. It runs the benches at
  every corner and judges each row. Only a last line of SIGNOFF PASS means
  signed off. SIGNOFF OPEN means that everything that failed is listed in
  signoff/pending.
