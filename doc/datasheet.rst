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
divider, drives VREF, so the least-TC VREF lies near 1.24 V at tt.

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
     - Trim code, TRIM3 the most significant. CMOS inputs referred to VDD,
       which must be driven (section 6.2).
   * - VREF
     - output
     - 1.24 V nominal, for a load of up to 10 pF

3. Absolute ratings
==================

.. begin generated: ratings
.. end generated: ratings

4. Operating conditions
=======================

quellcurve is specified and simulated over the conditions below.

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
     - up to 10, with a DC load from 10 drawn to 10 pushed in
     - pF, uA
   * - TRIM pins
     - driven, low below 0.3 VDD and high above 0.7 VDD
     -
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

5. Electrical characteristics
=============================

The electrical characteristics come from the spec records of ``signoff run``
on the sign-off configuration, which includes the specification's limits, and
from the datasheet's own benches. Rows still open are listed with their
reasons in ``signoff/pending``.

5.1 Specification
-----------------

.. begin generated: characteristics
.. end generated: characteristics

5.2 Supply current and line regulation
--------------------------------------

.. begin generated: supply
.. end generated: supply

5.3 Load regulation
-------------------

.. begin generated: load
.. end generated: load

5.4 Start-up
------------

.. begin generated: startup
.. end generated: startup

5.5 Project rows
----------------

.. begin generated: project
.. end generated: project

6. Trim
=======

TRIM3 to TRIM0 form a binary code. A bit at 1 opens its switch and puts its
segment of R1 in circuit, so VREF rises by about 8 mV a code. Codes 0000 and
1111 lie about 60 mV below and above the middle of the ladder, and code 1000
is the untrimmed code. The code is chosen once, at 27 C and 3.3 V, as the one
whose VREF lies nearest the trim target, the VREF of least box TC at tt and
3.3 V. It is then held at every supply and temperature.

6.1 Codes
---------

.. begin generated: trim
.. end generated: trim

6.2 TRIM inputs
---------------

Each pin drives an inverter on VDD, whose output sets its segment switch, and
a weak pull-down with its gate on S0 reads a floating pin as 0. The pins are
static and must be driven at VDD levels.

.. begin generated: trim_pin
.. end generated: trim_pin

7. Typical curves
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

8. Noise and line transient
===========================

8.1 Noise
---------

The noise of VREF is simulated by a .noise analysis of the whole circuit, with
the supply as input source, from 0.1 Hz to 100 kHz at 20 points a decade
(bench/datasheet/noise.sp). The density is read at 10 Hz and 1 kHz, and the
rms noise is integrated over 0.1 to 10 Hz and 10 Hz to 100 kHz by taking the
density as a power law between points. The integral over the whole record must
agree with ngspice's own within 1 %, or the run fails.

The kit's model gives a fully-on nfet_g5v0d10v5 a negative channel thermal
noise. At code 1000 three trim switches are fully on in R1's path, so a figure
taken there can read low. The datasheet therefore quotes code 1111, at which
every switch is open. Code 1111 is an upper bound for code 1000, because its
seven extra steps in R1 add their own thermal noise and raise the PTAT gain
of every noise source in the core, while the three closed switches of code
1000 amount to well under one step between them. The bench runs both codes,
and it fails unless every code 1111 figure lies above its code 1000 figure.
The pin inverters of code 1111 are fully-on nfets too, but they drive only
the gates of open switches.

The bench also writes every device's signed share of the noise integrated
from 0.1 Hz to 100 kHz. The negative part is what the model's negative
thermal noise takes off the total, and at code 1111 the run fails if it
passes 0.1 % of the total. The run fails too if the poly resistors make no
noise. ngspice runs .noise with the Sparse solver only (KLU refuses it), so
the bench selects Sparse and the run fails unless its log shows Sparse.

.. begin generated: noise
.. end generated: noise

8.2 Line transient
------------------

The line-transient bench (bench/datasheet/line_step.sp) ramps the supply to
3.0 V in 20 us, lets VREF settle, steps the supply to 3.5 V in 1 us at 250 us
and back to 3.0 V in 1 us at 400 us. The code is 1000, with TRIM3 driven from
the supply through 1 kOhm, and VREF is loaded with 10 pF. The run fails unless
the core is in its wanted state at the operating point of 3.0 V, VREF is flat
and at that operating point before the first edge, and VREF is flat again
before the second edge and at the end. The first edge waits until 250 us for
the correction's dV/Rb loop, which is still settling cold at ss (dV/Rb loop
of the correction starts from a dead zone).

.. begin generated: line_step
.. end generated: line_step

9. Limits of use
================

.. begin generated: limits
.. end generated: limits

10. Layout
==========

The core qc_array is drawn by scripts/layout_array.py and described in the
document "qc_array layout". It passes DRC and LVS in ``signoff run signoff/qc_array.toml``,
and every whole-circuit figure in this datasheet simulates its extracted
layout. The other blocks are schematics and are not drawn yet.

.. figure:: qc_array_layout.png

   The drawn core qc_array, written by ``make layout`` from
   build/gds/qc_array.gds.

The area of the whole block is an estimate from its device areas, written by
scripts/block_area.py.

.. begin generated: area

.. Generated by scripts/block_area.py (make datasheet) from cells/*.spice and build/gds/qc_array.gds at commit 03ceb98 with uncommitted changes. Do not edit.

The device areas of the schematic blocks at commit 03ceb98 with uncommitted changes are listed below, from `python scripts/block_area.py` (make datasheet). A transistor counts its gate (W times L) and its drain and source diffusions (ad and as), a res_high_po strip its body and heads at the core's strip pitch, and a cap_mim_m3_1 its plate.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Block
     - Transistors (um2)
     - Resistors (um2)
     - Capacitors (um2)
     - Total (um2)
   * - qc_startup
     - 520
     - 150
     - 0
     - 670
   * - qc_opamp
     - 7,341
     - 254
     - 5,625
     - 13,220
   * - qc_mirrors
     - 7,547
     - 0
     - 0
     - 7,547
   * - qc_curvature
     - 5,531
     - 0
     - 2,545
     - 8,076
   * - qc_trim
     - 139
     - 0
     - 0
     - 139
   * - qc_buffer
     - 3,414
     - 4,959
     - 5,475
     - 13,848
   * - All five
     - 24,492
     - 5,363
     - 13,645
     - 43,500

The drawn core qc_array measures 119.28 x 123.41 um (14,721 um2) in build/gds/qc_array.gds. The whole block is estimated at 88,076 um2 (0.088 mm2): the drawn core, plus the transistor and resistor area of the other blocks times 2 for wells, guard rings, spacing and wiring, plus the capacitor plates, which are not assumed to sit over other devices. The factor is an assumption, so the figure is an estimate and not a drawn area.

.. end generated: area

11. Behavioural model
=====================

11.1 Equations
--------------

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

11.2 Fit and agreement
----------------------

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

.. begin generated: model

.. Generated by scripts/model_report.py (make model) from `signoff sim signoff/quellcurve.toml model --corner tt_027C_3v30,ss_n40C_3v00,ff_125C_5v50,sf_n40C_3v00 at commit 4c6c6b1`. Do not edit.

The model bench printed the figures below at tt_027C_3v30 (`signoff sim signoff/quellcurve.toml model --corner tt_027C_3v30,ss_n40C_3v00,ff_125C_5v50,sf_n40C_3v00 at commit 4c6c6b1`).

.. list-table::
   :header-rows: 1
   :widths: 22 50 16 12

   * - Figure
     - Description
     - Value
     - Unit
   * - ``max_error_mv``
     - Largest error of the model's VREF, -40 to 125 C, code 1000, 3.3 V
     - 0.0536
     - mV
   * - ``mean_error_mv``
     - Mean error over the same sweep
     - 0.0157
     - mV
   * - ``vref_v``
     - Model VREF at 27 C, 3.3 V, code 1000
     - 1.239589
     - V
   * - ``circuit_vref_v``
     - Whole circuit VREF at 27 C, 3.3 V, code 1000
     - 1.239568
     - V
   * - ``vref_3v0_v``
     - Model VREF at 27 C, 3.0 V
     - 1.239641
     - V
   * - ``circuit_vref_3v0_v``
     - Whole circuit VREF at 27 C, 3.0 V
     - 1.239648
     - V
   * - ``vref_5v5_v``
     - Model VREF at 27 C, 5.5 V
     - 1.239337
     - V
   * - ``circuit_vref_5v5_v``
     - Whole circuit VREF at 27 C, 5.5 V
     - 1.239369
     - V
   * - ``tc_trimmed_ppm``
     - Model box TC after trim, worse of 3.0 and 5.5 V
     - 3.52
     - ppm/C

The fitted parameters below are a selection of the parameter card of the same run (model/quellcurve_tt_027C_3v30.spice), which holds every table point.

.. list-table::
   :header-rows: 1
   :widths: 22 50 16 12

   * - Figure
     - Description
     - Value
     - Unit
   * - ``vg``
     - VG of the output VBE
     - 1.1089
     - V
   * - ``vbe0``
     - Output VBE at 27 C
     - 0.68842
     - V
   * - ``eta``
     - eta of the output VBE
     - 4.785
     - 
   * - ``e0``
     - Core difference error at 27 C
     - 0.9537
     - %
   * - ``e1``
     - Its first-order coefficient
     - 31
     - ppm/C
   * - ``e2``
     - Its second-order coefficient
     - -0.02297
     - ppm/C2
   * - ``e3``
     - Its third-order coefficient
     - 0.332
     - ppb/C3
   * - ``k0``
     - Output current against R0 current at 27 C
     - 1.00001
     - 
   * - ``k1``
     - Its slope
     - -0.196
     - ppm/C
   * - ``c0``
     - Correction current times R0 over VT at 27 C
     - 0.16448
     - 
   * - ``c1``
     - Its first-order coefficient
     - 1.7990e-03
     - 1/C
   * - ``c2``
     - Its second-order coefficient
     - -7.789e-08
     - 1/C2
   * - ``c3``
     - Its third-order coefficient
     - 4.233e-09
     - 1/C3
   * - ``rb_ratio``
     - Rb against R0
     - 3.5
     - 
   * - ``core_offset``
     - Systematic op-amp offset at 27 C
     - 0.79
     - uV
   * - ``core_offset_slope``
     - Its slope
     - 40
     - nV/C
   * - ``buffer_offset``
     - Systematic buffer offset at its input, 27 C
     - -38.6
     - uV
   * - ``buffer_offset_slope``
     - Its slope
     - -11
     - nV/C
   * - ``buffer_gain``
     - Buffer gain, VREF over the divider tap
     - 1.0625
     - 
   * - ``fixed_0``
     - R1 above S4 against R0 at -40 C
     - 3.69682
     - 
   * - ``fixed_11``
     - R1 above S4 against R0 at 125 C
     - 3.69673
     - 
   * - ``step_0``
     - One trim step against R0 at -40 C
     - 0.0671965
     - 
   * - ``step_11``
     - One trim step against R0 at 125 C
     - 0.0668675
     - 
   * - ``r0``
     - R0 at 27 C
     - 42.9
     - kOhm
   * - ``r0_tc1``
     - R0 first-order coefficient
     - 5e+02
     - ppm/C
   * - ``switch_beta``
     - Closed switch, beta
     - 3.497
     - mS/V
   * - ``switch_exponent``
     - Closed switch, temperature exponent
     - 0.878
     - 
   * - ``switch_threshold``
     - Closed switch, threshold at 27 C
     - -0.809
     - V
   * - ``supply_slope``
     - Signed supply slope of VREF
     - -24
     - uV/V

The largest residual of each fit of the same run is given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Fit
     - Largest residual
     - Unit
   * - Output VBE fit
     - 0.0265
     - mV
   * - Core difference fit
     - 0.0119
     - mV
   * - Current ratio line
     - 4.04
     - ppm
   * - Correction current times R0
     - 0.00341
     - mV
   * - R1/R0 tables, linear between points
     - 3.22
     - ppm
   * - Closed switch fit, relative
     - 0.0401
     - 

The same run fitted the model at every locked corner and compared it with the whole circuit there. Only the typical corner is held to the agreement row, and the other corners are given below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Largest error (mV)
     - Model VREF (V)
     - Circuit VREF (V)
     - Model box TC after trim (ppm/C)
   * - tt_027C_3v30
     - 0.0536
     - 1.239589
     - 1.239568
     - 3.52
   * - ss_n40C_3v00
     - 0.0560
     - 1.239949
     - 1.239928
     - 3.41
   * - ff_125C_5v50
     - 0.0509
     - 1.239486
     - 1.239464
     - 3.68
   * - sf_n40C_3v00
     - 0.0547
     - 1.239606
     - 1.239589
     - 4.47

.. end generated: model

.. figure:: model_agreement.png

   VREF of the whole circuit with the extracted core and of the model at tt,
   3.3 V and code 1000, and their difference, from the run named in the
   title (``make model``).

11.3 Trimmed drift under mismatch
---------------------------------

``make mc`` draws 10,000 parts of the model from the transistor-level block
mismatch records ("quellcurve mismatch records"): the op-amp, buffer and
correction-loop offsets and the PNP array error as additive terms, and the
source errors as a relative error of the PTAT gain, each with its own slope
in temperature. Each part is trimmed by the project's trim routine at 27 C
and 3.3 V and swept at 3.0 and 5.5 V. The mismatch records give the yield
against 35 ppm/C, the mean, sigma and 99.9th percentile of the model parts
beside those of 30 transistor samples, and the figure below sets the two
distributions side by side. The transistor samples stay the figure of
record, because the model's spread is the narrower (Model statistics
narrower than the transistor samples), and their mean plus three sigma is
the project row ``tc_trimmed_mismatch`` of section 5.5. What is left after
the trim is the tilt that the 27 C trim makes of each part's constant
errors, led by the op-amp offset.

.. figure:: tc_histogram.png

   Box TC after one trim at 27 C, worse of 3.0 and 5.5 V, of 10,000 model
   parts and 30 transistor samples (``make mc``, quellcurve mismatch records, section 7).

12. Planted faults
==================

``signoff run`` applies each planted fault below to a copy of the project and
requires the named row to fail, so the run that gives the characteristics of
section 5 shows each fault caught. The output-source fault raises the fitted
current ratio of the model and with it the model's VREF, which the row
``model_vref`` catches while the model still follows the faulty circuit.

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

13. Digital logic
=================

quellcurve has no digital logic. The trim bits are static pins that set the
segment switches through inverters in qc_trim, so no logic bench, Icarus test
or OpenROAD flow applies.
