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

The buffer takes REF through a low-pass of 1 MOhm and 4.9 pF. Its
compensation capacitor returns through a regulated cascode on the output
side of its input pair, matched by one on the other side, so the gate of
its output PMOS follows VDD and VREF rejects the supply at high frequency.
That gate is held at VDD until the bias current flows, so VREF does not
follow the rising supply at start-up, and a replica of the output device
limits its drive as the supply returns from a dip.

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
          └─────► qc_buffer (filter, gain 17/16, regulated cascodes) ◄── REF ──► VREF (10 pF)
```

## 2. Results

The table below is taken from spec/table.md of `signoff run
signoff/quellcurve.toml`, run by `make test` through `bash .ci/run` in a clean
clone at commit a39b454 (CI=true and an empty HOME, 11.9 minutes on 8 cores).
qc_array is its extracted layout in every run, capacitance only, so its DC
figures equal the schematic's. signoff says "on the schematic" because the
other blocks are still schematics. The model rows compare the Verilog-A model
with the whole circuit of the same run.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| VREF at 27 C, 3.3 V before trim, extracted core | 1.21 to 1.27 | 1.2395 | V | ff | met |
| Box TC -40 to 125 C after trim at 27 C, extracted core | at most 35 | 6.03 | ppm/C | sf, 5.5 V | met |
| Box TC after trim at typical (stretch) | at most 15 | 3.59 | ppm/C | tt | met (stretch) |
| 2dVBE against 2 VT ln 8, -40 to 125 C | at most 1.5 | 1.275 | % | tt | met |
| VREF sigma before trim, 60 samples | at most 10 | 3.23 | mV | tt, 27 C | met |
| DC supply rejection 3.0 to 5.5 V | at least 55 | 72.2 | dB | ff | met |
| Supply rejection at 100 kHz (stretch) | at least 25 | 34.0 | dB | ss | met (stretch) |
| Supply current | at most 120 | 83.4 | uA | tt, 3.3 V, 27 C | met |
| Phase margin, core loop | at least 45 | 60.7 | deg | ff, -40 C | met |
| Phase margin, buffer into 10 pF | at least 45 | 73.1 | deg | ff, -40 C | met |
| Settling to 1 % from a 20 us ramp | at most 100 | 62.1 | us | ss, 125 C | met |
| Whole circuit, typical | 1.21 to 1.27 | 1.2396 | V | tt | met |
| Whole circuit, every corner | 1.21 to 1.27 | 1.2395 | V | ff | met |
| Model against extracted VREF(T) | at most 1.5 | 0.0536 | mV | tt | met |

All three planted faults were caught in the same run: the stack-B return
left off B1 by dvbe_error (3.71 %), the output-source fault by model_vref
(the model's VREF rose to 1.3078 V), and in signoff/qc_array.toml the layout
fault by array_ratio (68.7 %).

The project's own rows come from the same run, and all are met but the
mismatch row below. The buffer rejects the supply by 65.2 dB or more at
1 kHz (psrr_1k, 60 dB) and 34.0 dB or more at 100 kHz. VREF never rises
above 1.242 V during the 20 us supply ramp (startup_peak, 1.36 V). The dip
bench takes the supply from the corner's own level to 1.5 V in 10 us and
back in 10 us, and VREF rises to no more than 1.270 V through it
(dip_peak, 1.36 V). That row holds for 10 us edges only, and with 1 us
edges VREF can rise above 1.36 V. VREF settles to 0.05 % within 88.3 us
(startup_fine, 100 us), to 1 % within 71.1 us with PG first held at 0 V or
at VDD, and within 27.1 us of the start of the supply's return from the
dip (supply_dip, 100 us). The start aid of the correction leaves 4.39 pA
in its loop at ff, 125 C
(startup_release_o2, 10 pA). The drift after trim is 6.0 ppm/C or less at
every locked corner (tc_trimmed_budget, 20 ppm/C), and the least-TC VREF of
each corner lies within 0.54 mV of tt's (least_tc_shift, 2 mV). Each replica
carries its stack's current within 0.0073 % (replica_current, 1 %). The core
loop keeps 12.3 dB of gain margin and the two loops of the correction 61.5
degrees and 14.1 dB or more. The buffer keeps 69.7 degrees into 10 pF with
10 uA drawn from VREF or pushed into it, 77.5 degrees into 1 pF, and 17.1 dB
of gain margin. On the kit's standard ngspice library the block gives
1.2404 V at tt (kit_library_vref), against 1.2396 V on the combined models.
Every start-up figure is measured against the operating-point VREF of the
same run, which must be the wanted state, and the line bench fails unless
both ends of its sweep are that state too.

The row that is missed is the box TC under mismatch. Each of 30 fixed-seed
parts at tt is trimmed once at 27 C and 3.3 V, and the mean plus three sigma
of the box TC is 36.0 ppm/C against 35 ppm/C (mean 11.5, sigma 8.18, 29 of
30 parts within 35 ppm/C, the highest 37.0). The correction removed the bow,
and what remains is the tilt that the 27 C trim makes of each part's
constant errors, led by the op-amp offset, with the trim's quantisation. The
attempts and the remedy, op-amp chopping, are in
doc/failures/trimmed-tc-mismatch.md.

`make mc` (doc/mismatch.md, commit 4c6c6b1) holds the transistor-level
mismatch records of each block and the tilt that each leaves after the trim,
and trims 10,000 parts of the behavioural model drawn from them: 99.6 % hold
35 ppm/C at the worse of 3.0 and 5.5 V, with a mean of 10.7, a sigma of 7.85
and a 99.9th percentile of 38.3 ppm/C. It was not run again on the present
buffer and op-amp pair. The model is slightly narrower than the
transistors, by 0.9 standard errors, and section 7 of the mismatch records
gives the comparison. The figure doc/tc_histogram.png shows both
distributions from the same runs. The dV loop of the correction has an
offset of 0.430 mV sigma against its 0.3 mV budget (record row
mc_curvature_offset).

`make corners` ran every row at the four locked corners and at six crossings
of the supply, temperature and passive ranges (doc/corners.md, commit
80f59af, whose circuit is that of a39b454, 16.3 minutes on 8 cores). Every
built row is met there too but the mismatch row. VREF never rises above
1.249 V in the supply ramp and 1.297 V in the dip (ss, -40 C and 125 C
with low passives), settles to 0.05 % within 88.3 us, and with PG first
held settles within 81.5 us (ff, 125 C, 5.5 V with high passives). The
rejection at 1 kHz is 61.9 dB or more (ss, -40 C, 5.5 V). The drift after
trim is 6.0 ppm/C or less, the worst core loop margin is 60.1 degrees and
12.3 dB, and the buffer keeps 69.2 degrees with 10 uA pushed in and 17.0 dB
of gain margin. Every row not met is listed with its reason in
signoff/pending.

The behavioural model model/quellcurve.va (Verilog-A, compiled by OpenVAF)
gives VREF against temperature, supply and trim code. The model bench
(scripts/model_bench.py) fits it from block runs of the extracted core with
the correction, the op-amp, the buffer and the trim switches at the corner,
and never from the whole circuit's VREF, with which it is then compared.
`make model` fits it at the four locked corners (0.051 to 0.056 mV, commit
0ff4439, 1.4 minutes on 8 cores) and commits their cards as model/quellcurve_CORNER.spice. The
datasheet, doc/datasheet.rst, gives the absolute ratings, every row
with its minimum, typical and maximum, conditions, source and run, the supply
current and load regulation at every locked corner, the start-up peaks, the
trim inputs, the noise and line transient, the limits of use, the layout and
area, the model and the planted faults.

quellcurve has no digital logic. The trim bits are static pins that set the
segment switches through inverters, so no logic bench, Icarus test or
OpenROAD flow applies.

## 3. Pins

The top cell's ports are listed below.

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 3.0 to 5.5 V |
| VSS | supply | ground, the only substrate tie |
| TRIM0 to TRIM3 | input | trim code, TRIM3 the most significant; CMOS inputs referred to VDD, which must be driven |
| VREF | output | 1.24 V nominal, for up to 10 pF |

Code 1000 is the untrimmed code. Each code step moves VREF by 8 mV at 27 C, and
codes 0000 and 1111 lie 60 mV below and above the middle of the ladder. The
trim target is 1.2393 V, the VREF of least box TC at tt, 3.3 V, printed by
`make target`. The code is chosen once, at 27 C and 3.3 V, and holds at
every supply.

## 4. Use

On a fresh machine with the tools below and PDK_ROOT set, these two commands
set up the Python environment and run the design:

```
make sim CORNER=ss TEMP=-40     # rows of VREF, supply current and trimmed drift at one corner
make test                       # pytest, then signoff run on each configuration, then the pending list
```

`make sim` runs the vref, supply and trim benches at one locked corner (tt,
ss, ff or sf) and one temperature from -40 to 125 C. It prints each row with
its figure, its conditions (process, temperature and supply), its limit and
its verdict, and the code that the trim bench chose at 27 C and 3.3 V. It
draws no mismatch samples unless SAMPLES asks for them (SAMPLES=60 adds the
rows of VREF sigma and of the trimmed drift under mismatch). `make sim
CORNER=ss TEMP=-40` took 63 s on 2 cores at commit 51e0ef8, with the GDS
already built.

The longer records are make targets whose results are committed.

```
make layout                     # build/gds/qc_array.gds and doc/qc_array_layout.png
make extract                    # build/extracted/qc_array.spice, through signoff extract
make corners                    # every row at the locked corners and the crossings, doc/corners.md
make model                      # model fitted at the four locked corners, cards in model/
make mc                         # mismatch records and 10,000 model parts, doc/mismatch.md
make datasheet                  # datasheet benches, plots and the generated sections of doc/datasheet.rst
```

`make datasheet` reads the characteristics from the spec records of
`make test` (build/signoff/quellcurve), so `make test` must run first, or
SIGNOFF_RUN and RUN_COMMIT must name the folder and commit of another run. It
runs its own benches at the four locked corners, or at those that
DATASHEET_CORNER names with commas, and reads the kit's model cards under
PDK_ROOT for the limits of use. The generated
sections stand between marker comments in doc/datasheet.rst, and
`make model` and the area script write theirs the same way.

`make corners` took 20.6 minutes on 6 cores and `make mc` 18.1 minutes of
transistor simulation on 6 cores. `make datasheet DATASHEET_CORES=2` took 15.9
minutes at commit 5746d05, and 4.4 minutes with DATASHEET_CORNER=tt_027C_3v30. `make target`, which sweeps every code at
tt to find the trim target, took 9.5 minutes on one core.
`python scripts/mc.py --model` runs the model parts alone on the transistor
records in build/mc, and `--report` rewrites doc/mismatch.md from the records
without simulating.

`make tables` writes the gm/ID tables of both transistors to build/tables/,
and `make models` writes the kit sections that the block testbenches in
bench/blocks/ include.

## 5. Dependencies

- ngspice (45 is used here), on PATH.
- OpenVAF on PATH, which compiles the behavioural model model/quellcurve.va
  for ngspice.
- The SKY130 PDK (sky130A) under PDK_ROOT. make stops with a message when
  PDK_ROOT is unset or holds no sky130A.
- Python 3 with venv. `make` installs numpy, scipy, pytest, matplotlib and
  gdstk at the versions in requirements.txt into build/venv.
- Magic, netgen and KLayout on PATH, which signoff runs for the drawn core's
  DRC, LVS and extraction.
- A Python interpreter with KLayout's module, named by PYTHON_EXE, for the
  layout picture of `make layout`. `make layout` stops with a message when
  PYTHON_EXE is unset.
- `signoff`, the sign-off tool that the project needs. It runs the benches at
  every corner and judges each row. Only a last line of SIGNOFF PASS means
  signed off. SIGNOFF OPEN means that everything that failed is listed in
  signoff/pending.
