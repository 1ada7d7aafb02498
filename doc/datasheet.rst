..
   ---------------------------------------------------------------------------
   datasheet.rst: quellcurve 1.24 V bandgap reference datasheet
   ---------------------------------------------------------------------------

=====================================
quellcurve 1.24 V bandgap reference
=====================================

1. Description
==============

quellcurve is a 1.24 V bandgap reference hard block for SKY130. It is built
from g5v0d10v5 transistors, sky130_fd_pr__pnp_05v5_W3p40L3p40 substrate PNPs,
res_high_po resistors and cap_mim_m3_1 capacitors. It runs from one supply of
3.0 to 5.5 V over -40 to 125 C, drives 10 pF, and is trimmed once at 27 C by a
4-bit ladder whose bits are pins.

The core stacks two PNP levels in each branch at a 1:8 emitter ratio, so the
voltage across R0 is 2 VT ln 8 (107.5 mV at 27 C) and the op-amp offset
reaches VREF with a gain of R1/R0, about half that of a single-level core.
Replica PNPs at the stacks' current densities, each fed from a copy of the R0
source, measure the base currents, and cascoded mirrors return each one 1:1
at the emitter of its own device, below any resistor, so that the low PNP
beta does not bend the PTAT term.

A curvature correction puts the difference dV between the output PNP at the
PTAT current and a like PNP biased by VBE/R_F across Rb, and a copy of
dV/Rb enters at REF, so R1 adds (R1/Rb) dV, a term in VT ln(T/T0) that
cancels most of the bow of VBE. R_F and Rb are chains of R0's and R1's own
strip. A two-stage buffer with a gain of 17/16, set by unit count of its
divider, drives VREF, so the least-TC VREF is 1.2393 V at tt.

The blocks are one subcircuit each in ``cells/``, wired by the top cell
``quellcurve`` as drawn below.

::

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

The function of each block is given below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Function
   * - qc_startup
     - Bias cell of both amplifiers, and a current-injection start-up of the
       core that turns itself off once the core runs
   * - qc_opamp
     - Two-stage Miller op-amp with an NMOS input pair, which holds the stack
       tops VB and A1 equal through PG
   * - qc_mirrors
     - Cascoded PMOS sources on PG, the base-current replica sinks and their
       returns
   * - qc_array
     - PNP stacks, output PNP, replicas, R0, R1, the trim segments, and the
       correction's PNP QF with its replica, R_F and Rb; drawn, and simulated
       from its extracted layout
   * - qc_curvature
     - Two small loops of the curvature correction: one holds V(S0) across
       R_F and feeds QF, the other holds dV across Rb and copies its current
       into REF
   * - qc_trim
     - Pin inverters, weak pull-downs and the four segment switches
   * - qc_buffer
     - Two-stage buffer with a res_high_po divider, gain 17/16, driving VREF

2. Pins
=======

The top cell's pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 3.0 to 5.5 V
   * - VSS
     - supply
     - Ground, the only substrate tie
   * - TRIM0 to TRIM3
     - input
     - Trim code, TRIM3 the most significant. CMOS levels referred to VDD, and
       a floating pin reads 0.
   * - VREF
     - output
     - 1.24 V nominal, for a load of up to 10 pF

3. Operating conditions
=======================

quellcurve is specified and simulated over the conditions below. No absolute
maximum ratings were simulated, so none are given.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Unit
   * - Supply VDD
     - 3.0 to 5.5
     - V
   * - Temperature
     - -40 to 125
     - C
   * - Load on VREF
     - up to 10
     - pF
   * - Trim
     - once, at 27 C and 3.3 V
     -

Every simulated figure in this datasheet comes from the four locked corners of
the specification, listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 20 25

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt_027C_3v30
     - tt
     - 3.3
     - 27
     - typical
   * - ss_n40C_3v00
     - ss
     - 3.0
     - -40
     - high
   * - ff_125C_5v50
     - ff
     - 5.5
     - 125
     - low
   * - sf_n40C_3v00
     - sf
     - 3.0
     - -40
     - typical

4. Electrical characteristics
=============================

The electrical characteristics are the rows of the sign-off configuration
``signoff/quellcurve.toml``, which includes the specification's limits. Rows
still open are listed with their reasons in ``signoff/pending``. Of those with
a figure, the box TC after trim under mismatch misses its limit, and the
failure note "Trimmed drift under mismatch misses 35 ppm/C at mean plus three
sigma" holds its attempts and the remedy.

.. include:: datasheet/characteristics.rst

5. Trim
=======

TRIM3 to TRIM0 form a binary code. A bit at 1 opens its switch and puts its
segment of R1 in circuit, so VREF rises by about 8 mV a code. Codes 0000 and
1111 lie 60 mV below and above the middle of the ladder, and code 1000 is the
untrimmed code. The code is chosen once, at 27 C and 3.3 V, as the one whose
VREF lies nearest the trim target of 1.2393 V, the VREF of least box TC at tt
and 3.3 V. It is then held at every supply and temperature.

.. include:: datasheet/trim.rst

6. Typical curves
=================

The curves below were written by ``make datasheet`` from its own runs at the
four locked corners, with qc_array from its extracted layout and the other
blocks from their schematics. The title of each names its bench and the
commit of the run.

.. figure:: datasheet_vref.png

   VREF after one trim at 27 C and 3.3 V against temperature, swept at 3.0 and
   5.5 V at each corner, from the trim bench. The legend gives each curve's
   box TC.

.. figure:: datasheet_psrr.png

   Supply rejection from 10 Hz to 10 MHz at code 1000, VREF on 10 pF, from
   the psrr bench.

.. figure:: datasheet_startup.png

   VREF from the start of a 20 us supply ramp at each corner's own supply and
   temperature, from the startup bench. The dotted line marks the end of the
   ramp.

7. Noise and line transient
===========================

7.1 Noise
---------

The noise of VREF is simulated by a .noise analysis of the whole circuit, with
the supply as input source, from 0.1 Hz to 100 kHz at 20 points a decade
(bench/datasheet/noise.sp). The density is read at 10 Hz and 1 kHz, and the
rms noise is integrated over 0.1 to 10 Hz and 10 Hz to 100 kHz by taking the
density as a power law between points. The integral over the whole record must
agree with ngspice's own within 1 %, or the run fails.

The largest part of the noise is 1/f noise of the kit's substrate PNP model.
In the noise records of ``make datasheet`` at commit 8824833 (code 1111),
the PNPs of the drawn array give 45 to 83 % of the noise power from 0.1 Hz
to 100 kHz at the four corners (83 % at sf, where beta is lowest), and the
op-amp 7 to 19 %. The figures come from each device's signed share that the
bench writes, grouped by block. Since the stack-B return became one copy of
a full-current replica's base current, the 0.1 to 10 Hz noise at tt has
fallen from 94 to 66 uV rms (make datasheet at commit 4e4b708 against 8824833).

The kit's model gives a fully-on nfet_g5v0d10v5 a negative channel thermal
noise. At code 1000 three trim switches are fully on in R1's path, so a figure
taken there can read low. The datasheet therefore quotes code 1111, at which
every switch is open. Code 1111 is an upper bound for code 1000, because its
seven extra 2.8 kOhm steps in R1 add their own thermal noise and raise the
PTAT gain of every noise source in the core, while the three closed switches
of code 1000 amount to well under one step between them. The bench runs both
codes, and it fails unless every code 1111 figure lies above its code 1000
figure. The pin inverters of code 1111 are fully-on nfets too, but they drive
only the gates of open switches.

The noise at each corner is given below.

.. include:: datasheet/noise.rst

The second table gives, for each code, what the bench reads from every
device's signed share of the noise integrated from 0.1 Hz to 100 kHz. The
negative part is what the model's negative thermal noise takes off the total.
At code 1111 the run fails if it passes 0.1 % of the total. The share of the
poly resistors shows that they make noise in the run, and the run fails if it
is zero. ngspice runs .noise with the Sparse solver only (KLU refuses it), so
the bench selects Sparse and the run fails unless its log shows Sparse.

7.2 Line transient
------------------

The line-transient bench (bench/datasheet/line_step.sp) ramps the supply to
3.0 V in 20 us, lets VREF settle, steps the supply to 3.5 V in 1 us at 250 us
and back to 3.0 V in 1 us at 400 us. The code is 1000, with TRIM3 driven from
the supply through 1 kOhm, and VREF is loaded with 10 pF. The run fails unless
the core is in its wanted state at the operating point of 3.0 V, VREF is flat
and at that operating point before the first edge, and VREF is flat again
before the second edge and at the end. The first edge waits until 250 us,
because at ss, -40 C the correction's dV/Rb loop still moves VREF by 0.25 mV
between 130 and 150 us (dV/Rb loop of the correction starts from a dead
zone). The deviations at each corner are given below. A 0.5 V step in 1 us
moves VREF by up to 178 mV at the rising edge and 244 mV at the falling edge
(ss, -40 C), because the buffer's supply rejection falls with frequency
(its rejection at 100 kHz is 14.5 dB at ss), so the supply must be filtered
where VREF feeds a converter.

.. include:: datasheet/line_step.rst

8. Layout
=========

The core qc_array is drawn by scripts/layout_array.py and described in the
document "qc_array layout". It passes DRC and LVS in ``signoff run signoff/qc_array.toml``,
and every whole-circuit figure in this datasheet simulates its extracted
layout. The other blocks are schematics and are not drawn yet.

.. figure:: qc_array_layout.png

   The drawn core qc_array, written by ``make layout`` from
   build/gds/qc_array.gds.

The area of the whole block is an estimate from its device areas, written by
scripts/block_area.py.

.. include:: datasheet/area.rst

9. Behavioural model
====================

9.1 Equations
-------------

model/quellcurve.va is a Verilog-A model of VREF against temperature, supply
and trim code, compiled by OpenVAF for ngspice. It has the pins of the top
cell, is static and continuous in time, and reads the TRIM pins against half
the supply. It computes

  VREF = G (VBE + (R1/R0) (k (2 dVBE + Vos) + Ic R0) + Vbuf) + s (VDD - 3.3 V)

with the terms below, where dT is the temperature less 27 C. The output VBE
moves by VT ln of the change of QO's current, which carries both the PTAT
current and the correction current Ic.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Term
     - Form
     - Fitted from
   * - Output VBE
     - VG - (VG - VBE0) T/T0 - eta VT ln(T/T0)
     - V(S0), the output PNP in the extracted array at the core's own current
   * - Core difference 2 dVBE
     - 2 VT ln 8 (1 + e0 + e1 dT + e2 dT^2 + e3 dT^3)
     - V(A1) - V(B1) of the same run
   * - Current ratio k
     - k0 + k1 dT
     - the output-branch current against the R0 current, same run
   * - Correction Ic R0
     - VT (c0 + c1 dT + c2 dT^2 + c3 dT^3), and Rb/R0 for an error across Rb
     - the current into REF from qc_curvature and the voltage across Rb, same
       run, with the correction loops and the bias cell in it
   * - R1/R0
     - R1 above S4 and one trim step against R0, tabulated every 15 C from
       -40 C, linear between points, and each segment either in R1 or in
       parallel with its closed switch
     - the extracted array's resistors in the same run, R1 carrying both
       currents, the step from the open 8-step segment at code 1000
   * - Closed switch
     - 1/Ron = beta (T/T0)^-n (VDD - Vth - a dT), against R0 = R0(27 C)
       (1 + tc1 dT + tc2 dT^2)
     - a qc_trim run with every switch closed at 3.0, 3.3 and 5.5 V
   * - Vos and Vbuf
     - systematic offsets of the op-amp and the buffer (the buffer's at its
       input), each a value at 27 C and a slope
     - qc_opamp and qc_buffer runs at the core's common mode, PG and REF
   * - Buffer gain G
     - a value at 27 C and a slope, 1.0625 at tt
     - the qc_buffer run, OUT against the divider tap
   * - Supply slope s
     - signed, in V/V
     - the core at code 1111 (no switch closed) and both offsets at 3.0, 3.3
       and 5.5 V

The plan's linear core difference left 0.45 mV at VREF, so the polynomial is
cubic (failure note "Linear core-difference term left a third of the model's
budget"), and the correction is a cubic in dT times VT, because a table every
15 C left 0.24 mV ("Model error from the correction table and an ideal bias").

9.2 Fit and agreement
---------------------

The model bench (scripts/model_bench.py, bench ``model`` of
``signoff/quellcurve.toml``) runs the blocks at the corner from the netlists
that signoff supplies, qc_array from its extracted layout. In the core run
qc_startup, qc_mirrors, qc_array, qc_curvature and qc_trim work together,
and a bounded testbench source holds VB on A1 through PG in place of the
op-amp, whose offset comes from its own run. The amplifier runs are biased
with the bias cell's current from the core run. The bench fits the terms with numpy and scipy, compiles the
model, and compares its VREF at code 1000 and 3.3 V from -40 to 125 C with
that of the whole circuit, every block as transistors. The model is never
fitted to that curve. The bench prints the largest error (row
``model_agreement``, 1.5 mV at tt), the model's VREF before trim (project row
``model_vref``, the limits of the VREF row), and its VREF at 3.0 and 5.5 V
beside the whole circuit's. ``make model`` fits the model at each of the four
locked corners and commits their parameter cards as
model/quellcurve_CORNER.spice, and only the agreement at tt gates.

.. include:: datasheet/model.rst

.. figure:: model_agreement.png

   VREF of the whole circuit with the extracted core and of the model at tt,
   3.3 V and code 1000, and their difference, from the run named in the
   title (``make model``).

9.3 Trimmed drift under mismatch
--------------------------------

``make mc`` draws 10,000 parts of the model from the transistor-level block
mismatch records ("quellcurve mismatch records"): the op-amp, buffer and
correction-loop offsets and the PNP array error as additive terms, and the
source errors as a relative error of the PTAT gain, each with its own slope
in temperature. Each part is trimmed by the project's trim routine at 27 C
and 3.3 V and swept at 3.0 and 5.5 V. At commit 4c6c6b1, 99.6 % of the parts
hold 35 ppm/C at the worse of the two supplies, with a mean of 10.7, a sigma
of 7.85 and a 99.9th percentile of 38.3 ppm/C. The 30 transistor samples of
the same records give a mean of 11.9 and a sigma of 8.96 ppm/C at the worse
supply, and all 30 lie within the limit, but their mean plus three sigma is
36.1 ppm/C at 3.3 V, above the 35 ppm/C of row ``tc_trimmed_mismatch``.
The bow is gone, and what is left is the tilt that the 27 C trim makes of
each part's constant errors, led by the op-amp offset (1.37 mV of tilt
sigma). The model's spread is narrower than the transistors' by 0.9
standard errors, so its yield may be on the optimistic side, and the
transistor row stays the figure of record (Model statistics narrower than
the transistor samples).

.. figure:: tc_histogram.png

   Box TC after one trim at 27 C, worse of 3.0 and 5.5 V, of 10,000 model
   parts and 30 transistor samples (``make mc``, quellcurve mismatch records, section 7).

10. Planted faults
==================

``signoff run`` applies each planted fault below to a copy of the project and
requires the named row to fail. The output-source fault moves figures of the
model. In the fault run of ``signoff run signoff/quellcurve.toml`` by
``bash .ci/run`` at commit 14ea2fc, its fitted current ratio k0 rose to 1.126
and its VREF to 1.3078 V, while the model still followed the faulty circuit
within 0.050 mV. In the same run the stack-B return fault took the 2dVBE
error to 3.71 %.

.. list-table::
   :header-rows: 1
   :widths: 30 20 30 20

   * - Patch
     - Configuration
     - Slip
     - Row that catches it
   * - tests/faults/stack_b_return_off_b1.patch
     - signoff/quellcurve.toml
     - The stack-B base-current return keeps its copy at RB and loses the one
       at B1, so the upper stack-B PNP runs short by its base current.
     - ``dvbe_error``
   * - tests/faults/r0_head_in_r1_chain.patch
     - signoff/qc_array.toml
     - The joins at the top of each resistor row in the drawn core run across
       the heads of the other chain's strips, tying two R0 strips into R1's
       chain and Rb's strips into R_F's.
     - ``array_ratio``
   * - tests/faults/output_source_short.patch
     - signoff/quellcurve.toml
     - The output-branch source pair is entered at l=16 against the R0
       source's l=18, so the output branch carries about an eighth more
       current.
     - ``model_vref``

11. Digital logic
=================

quellcurve has no digital logic. The trim bits are static pins that set the
segment switches through inverters in qc_trim, so no logic bench, Icarus test
or OpenROAD flow applies.
