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
Replica PNPs at the stacks' current densities, each fed from a copy of the R0
source, measure the base currents, and cascoded mirrors return each one 1:1
at the emitter of its own device, below any resistor, so that the low PNP
beta does not bend the PTAT term.

A curvature correction removes the bow of the first-order core. The
difference dV between the output PNP at the PTAT current and a like PNP (QF)
biased by VBE/R_F is put across Rb, and a copy of dV/Rb enters at REF, so R1
adds (R1/Rb) dV, a term in VT ln(T/T0). R_F and Rb are chains of R0's and
R1's own strip, so the correction follows the process corners as the core
does. The correction lowers the least-TC voltage at REF to about 1.166 V,
and the buffer is a non-inverting stage with a gain of 17/16, set by unit
count of its res_high_po divider, so the least-TC VREF is 1.2393 V.

The core qc_array (the PNP array, R0, R1, the trim segments and the
correction's PNPs and resistors) is drawn by scripts/layout_array.py and
simulated from its extracted netlist. The other blocks are schematics.
doc/layout.md describes the drawn core. The extraction in
signoff/quellcurve.toml is capacitance only, so every DC row on the
extracted core equals the schematic's; signoff/qc_array.toml judges the
drawn resistor ratio on an extraction with wire resistance.

## 1. Block diagram

The blocks below are one subcircuit each in `cells/`, wired by the top cell
`quellcurve` (`cells/quellcurve.spice`).

```
 VDD ──┬──────────────┬──────────────────────────────┬───────────────┐
   qc_startup ──PG──► qc_mirrors: cascode PMOS sources on PG, replica
   (bias cell,          base-current sinks and cascoded returns
    current-sensing       │ A0 A1 B0 VB ▲ B1 REF S0 RA RB BA BB
    start-up, lifts       ▼             │
    A1 until release)   qc_array: stack A (2+2 units), stack B (16+16),
    │IBO  │IBB  │IBC    R0 (VB to B1), R1 (REF to S4), segments S4..S0,
    ▼     │     │       output PNP at S0, replicas, QF and its replica,
 qc_opamp │     │       R_F, Rb        ▲ CF CX CE CR CB   S0..S4
 INP=VB,  │     └──► qc_curvature: VBE/R_F and dV/Rb loops,  ▲
 INM=A1,  │          dV/Rb into REF              qc_trim ◄── TRIM0..TRIM3
 OUT=PG   │
          └─────► qc_buffer (gain 17/16, divider to INN) ◄── REF ──► VREF (10 pF)
```

## 2. Results

The table below is spec/table.md of `signoff run signoff/quellcurve.toml`, run
by `make test` in a clean clone at commit db5f2f4 (`bash .ci/run` with
CI=true and an empty HOME, 7.5 minutes on 8 cores). qc_array is its extracted
layout in every run. signoff says "on the schematic" because the other blocks
are still schematics. The model rows compare the Verilog-A model with the
whole circuit of the same run.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| VREF at 27 C, 3.3 V before trim, extracted core | 1.21 to 1.27 | 1.2306 | V | sf | met |
| Box TC -40 to 125 C after trim at 27 C, extracted core | at most 35 | 31.58 | ppm/C | sf, 3.0 V | met |
| Box TC after trim at typical (stretch) | at most 15 | 24.04 | ppm/C | tt | missed (stretch) |
| 2dVBE against 2 VT ln 8, -40 to 125 C | at most 1.5 | 1.239 | % | tt | met |
| VREF sigma before trim, 60 samples | at most 10 | 3.71 | mV | tt, 27 C | met |
| DC supply rejection 3.0 to 5.5 V | at least 55 | 75.4 | dB | ff | met |
| Supply rejection at 100 kHz (stretch) | at least 25 | 15.3 | dB | ss | missed (stretch) |
| Supply current | at most 120 | 63.7 | uA | tt, 3.3 V, 27 C | met |
| Phase margin, core loop | at least 45 | 52.0 | deg | ff, -40 C | met |
| Phase margin, buffer into 10 pF | at least 45 | 52.8 | deg | ff, -40 C | met |
| Settling to 1 % from a 20 us ramp | at most 100 | 47.0 | us | ss, -40 C | met |
| Whole circuit, typical | 1.21 to 1.27 | 1.2316 | V | tt | met |
| Whole circuit, every corner | 1.21 to 1.27 | 1.2246 | V | sf | met |
| Model against extracted VREF(T) | at most 1.5 | 0.0393 | mV | tt | met |
| Model VREF at 27 C, 3.3 V before trim (project row) | 1.21 to 1.27 | 1.2316 | V | tt | met |

All three planted faults were caught in the same run: the stack-B return
fault by dvbe_error, the output-source fault by model_vref (the model's VREF
rose to 1.303 V), and in signoff/qc_array.toml the layout fault by
array_ratio.

The figure doc/datasheet_vref.png shows VREF after trim against temperature
at each corner and supply of the tc_trimmed row. It was written by
scripts/plot_vref.py from the trim bench's records of `make datasheet`.

The project's own rows from the design review (doc/design_review.rst) come
from the same run, and all are met but one. With PG held at 0 V or at VDD
until 30 us, VREF settles within 51.3 us at every corner, measured against
the operating-point VREF of the same run, which must be the wanted state.
The start-up leaves 4.8 pA in A1 and 12.5 pA in PG once released, hot.

The row that is missed is the box TC under mismatch. Each of 30 fixed-seed
samples at tt is trimmed once at 27 C and 3.3 V, and the mean plus three
sigma of the box TC is 45.0 ppm/C against 35 ppm/C (mean 29.0, sigma 5.33,
24 of 30 samples within 35 ppm/C). A constant offset at VREF becomes a tilt
after the trim, and the op-amp offset, the PNP array and the output-branch
source leave more tilt than device area can remove. The three attempts and
the remedy (op-amp chopping and a curvature correction) are in
doc/failures/trimmed-tc-mismatch.md, and doc/mismatch.md holds the
transistor-level records of `make mc` at commit 42074c8, whose circuit is
that of db5f2f4, with those of the base-current return bench at commit
fb08dd2. That bench misses its record row for the stack-B return, with a
sigma of 0.364 % of I against 0.25 % at 27 C (the note "Stack-B base-current
return above its mismatch budget").

`make mc` also trims 10,000 parts of the behavioural model, each drawn from
those records with its own op-amp and buffer offsets, PTAT gain error and
array error, each with a temperature slope, and with the base-current return
errors added to the last two. At commit 4c0b3e8, 86.2 % of them hold
35 ppm/C at the worse of 3.0 and 5.5 V (mean 28.8, sigma 4.79 and 99.9th
percentile 47.9 ppm/C), against 24 of the 30 transistor samples. The model
is still slightly narrower than the transistors before and after trim, within
one standard error, and section 7 of the mismatch records gives the
comparison. The figure
doc/tc_histogram.png shows both distributions from the same runs.

`make corners` ran every row at the four locked corners and at six crossings
of the supply, temperature and passive ranges (doc/corners.md, commit
8b2e241, whose circuit is that of 42074c8). Every built row is met there too,
and the worst core loop margin is 51.4 degrees at ss, -40 C with low
passives. Every row not met is listed with its reason in signoff/pending.

The behavioural model model/quellcurve.va (Verilog-A, compiled by OpenVAF)
gives VREF against temperature, supply and trim code. The model bench
(scripts/model_bench.py) fits it from block runs of the extracted core and
its sources, the op-amp, the buffer and the trim switches at the corner, and
never from the whole circuit's VREF, with which it is then compared. The
datasheet, doc/datasheet.rst, gives every row with its source and run, the
typical curves, the noise and line transient, the layout and area, the model
and the planted faults.

quellcurve has no digital logic. The trim bits are static pins that set the
segment switches through inverters, so no logic bench, Icarus test or
OpenROAD flow applies.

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
trim target is 1.2393 V, the VREF of least box TC at tt, 3.3 V, printed by
`make target`. The code is chosen once, at 27 C and 3.3 V, and holds at
every supply.

## 4. Use

On a fresh machine with the tools below, these two commands set up the Python
environment and run the design:

```
make sim CORNER=tt TEMP=-40     # VREF, supply current and trimmed code at one corner
make test                       # pytest, then signoff run on each configuration, then the pending list
```

The longer records are make targets whose results are committed.

```
make layout                     # build/gds/qc_array.gds and doc/qc_array_layout.png
make extract                    # build/extracted/qc_array.spice, through signoff extract
make corners                    # every row at the locked corners and the crossings, doc/corners.md
make model                      # model fitted at tt, build/model/quellcurve_parameters.spice
make mc                         # mismatch records and 10,000 model parts, doc/mismatch.md
make datasheet                  # datasheet benches and plots, tables of doc/datasheet.rst
```

`make datasheet` reads its characteristics table from the spec records of
`make test` (build/signoff/quellcurve), so `make test` must run first, or
SIGNOFF_RUN and RUN_COMMIT must name the folder and commit of another run.

`make corners` took 20 minutes on 4 cores, `make mc` 23 minutes of
transistor simulation on 4 cores and `make datasheet` 3 minutes on 3 cores.
`make model` takes about 1.5 minutes, and the model parts of `make mc` 40 s
on 4 cores. `python scripts/mc.py --model` runs the model parts alone
on the transistor records in build/mc, and `--report` rewrites
doc/mismatch.md from the records without simulating.

`make sim` accepts the corners tt, ss, ff and sf, at a temperature from -40 to
125 C. `make tables` writes the gm/ID tables of both transistors to
build/tables/, and `make models` writes the kit sections that the block
testbenches in bench/blocks/ include.

## 5. Dependencies

- ngspice (45 is used here), on PATH.
- OpenVAF on PATH, which compiles the behavioural model model/quellcurve.va
  for ngspice.
- The SKY130 PDK (sky130A) under PDK_ROOT.
- Python 3 with venv. `make` installs numpy, scipy, pytest, matplotlib and
  gdstk at the versions in requirements.txt into build/venv.
- Magic, netgen and KLayout on PATH, which signoff runs for the drawn core's
  DRC, LVS and extraction.
- KLayout's Python module, for the layout picture of `make layout` only
  (found through PYTHON_EXE, else /opt/eda/bin/python3).
- `signoff`, the sign-off tool that the project needs. It runs the benches at
  every corner and judges each row. Only a last line of SIGNOFF PASS means
  signed off. SIGNOFF OPEN means that everything that failed is listed in
  signoff/pending.
