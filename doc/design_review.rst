..
   ---------------------------------------------------------------------------
   design_review.rst: review findings and the runs that cover them
   ---------------------------------------------------------------------------

=============================
quellcurve design review
=============================

1. Findings
===========

The first plan was read beside the specification by reviewers who had no part
in it, by hand calculation from the kit's model cards, and each finding
(DR1 to DR7) was checked against the cards before the plan was fixed. R2.1 to
R2.3 are cases of an earlier review of the plan, two of which were taken up
again in the second review. Each finding below was fixed in the plan or in the
circuit. The table gives the failing case, its severity, the fix and the bench
or row of ``signoff/quellcurve.toml`` that covers it. Rows of the specification are
named as in ``signoff/quellcurve.limits.toml``, and project rows as in
``signoff/quellcurve.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Base-current returns entering above R0 or R1 put 1/beta into VREF:
       1.196 V untrimmed at sf and a trimmed box TC above 120 ppm/C there.
     - High
     - Every base current returns at the emitter of its own device, below any
       resistor (B1, A1 and S0), from cascoded mirrors.
     - ``vref_untrimmed`` and ``tc_trimmed`` at sf; project row
       ``base_current_ratio`` (R0 current against R1 current within 0.1 %
       from -40 to 125 C at sf, bench ``ratio``).
   * - DR2
     - 2dVBE misses 1.5 % at 5 uA per unit from the card's VAR, IKF and NF.
     - High
     - Stack A runs at 1.25 uA per unit (I = 2.5 uA, 2 units a level, 16 in
       stack B).
     - ``dvbe_error`` at tt; project stretch row ``dvbe_error_corners``
       prints the figure at every corner.
   * - DR3
     - An op-amp pull-down biased from PG closes a local positive loop and
       latches the core at ss, -40 C.
     - High
     - The op-amp and buffer take their bias from the bias cell in
       qc_startup, which does not depend on PG.
     - ``pm_core`` at every corner and three temperatures; ``startup`` cold
       and hot; project rows ``startup_pg_held`` (PG held at 0 V or at VDD
       for 30 us) and ``supply_dip`` (from the corner's own supply to 1.5 V
       and back).
   * - DR4
     - A start-up released by a voltage hands over cold at picoamps and takes
       about 0.3 s.
     - High
     - The start-up senses current: it injects until a PG-driven copy of a
       quarter of a source exceeds a reference of one eighth of the bias
       current.
     - ``startup`` at every corner, cold and hot; project rows
       ``startup_release`` (at most 3 nA into A1 after release) and
       ``startup_release_pg`` (at most 10 nA out of PG), at 125 C.
   * - DR5
     - A plain Miller op-amp on a 10 pF PG bus reaches only 5 to 25 degrees.
     - High
     - Sources at gm/ID near 5 (w=16 l=18), a res_high_po nulling resistor
       in series with the Miller capacitor.
     - ``pm_core`` at every corner at -40, 27 and 125 C, loop broken at PG
       by Tian's method with every mirror gate on the bus.
   * - DR6
     - A 1.8 V trim level reads differently at 3.0 and 5.5 V, and a floating
       pin leaves a switch half on.
     - Low
     - TRIM inputs are inverters on VDD with weak pull-downs (a few nA,
       gates on S0), so a floating pin reads 0.
     - ``function`` drives the pins through 1 kOhm at VDD level and steps
       the code; ``line`` drives them from VDD; project row
       ``floating_trim_pin``.
   * - DR7
     - The drift budget left out R0's temperature coefficient, so 20 ppm/C at
       tt was out of reach.
     - Low
     - The budget was restated and the trim target set to the VREF of least
       box TC at tt, from ``make target``. Since the curvature correction
       and the buffer gain it is 1.2393 V, which the bench ``least_tc``
       gives again at tt, 3.3 V (``signoff sim signoff/quellcurve.toml
       least_tc --corner tt_027C_3v30`` at commit 03ceb98).
     - ``tc_trimmed`` at every corner at 3.0 and 5.5 V; stretch row
       ``tc_typical_stretch`` printed.
   * - R2.1
     - Trim bits not tied to their segments: with TRIM0 on the 8-step
       segment, code 0000 is only 8 mV below the target and VREF is not
       monotonic in the code, yet the vref, function and trim rows can pass.
     - Medium
     - The segments are named by weight in qc_array (S4 to S3 is 8 steps,
       down to S1 to S0 at 1 step) and each TRIMn switch is placed across
       its own segment in qc_trim.
     - Bench ``ladder`` steps all 16 codes at 27 C: project rows
       ``trim_step_min``, ``trim_step_max``, ``trim_range_low`` and
       ``trim_range_high``, and ``function_trim_step`` (code 1000 to 1100).
   * - R2.2
     - Settling taken against the run's own last samples: a core that stays
       dead settles onto itself and passes the start-up rows.
     - High
     - Taken again as R3.2 below.
     - As R3.2.
   * - R2.3
     - The trim bench chose the code again at each supply, which a chip
       cannot do, so the drift at the other supply went unmeasured.
     - Medium
     - Taken again as R3.3 below.
     - As R3.3.

2. Cases found in simulation
============================

Simulation showed nine more cases, which are kept as rows or records.

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Impact-ionisation current of the pfet_g5v0d10v5 l=2 bin (22 % of the
       drain current at 4 V, ss, -40 C) put a supply-dependent current into
       REF: 47 dB of line rejection and 159 ppm/C at ss, 5.5 V.
     - High
     - Cascodes moved to w=16 l=1 and w=4 l=4.
     - ``line_rejection`` and ``tc_trimmed`` at every corner.
   * - With PG held at 0 V for 30 us at ff, 5.5 V, the core was still
       discharging at 300 us, because the op-amp sees VB above A1 while the
       stacks discharge and holds PG high against the 3 uA injection.
     - High
     - Keep-alive pull-ups in the op-amp fixed the 125 C case, and the A1
       lift in qc_startup the -40 C case (R3.1).
     - Project row ``startup_pg_held``.
   * - Trim pull-downs with their gates on VDD drew 5.2 uA from each pin held
       high at 5.5 V.
     - Low
     - Gates on S0, so each draws 0.2 to 7 nA.
     - Project row ``floating_trim_pin``.
   * - Stack sources drawn as series pairs of another length than the R0
       source ran 0.8 % above it, which took the 2dVBE error at tt from
       1.24 % to 1.41 %.
     - Medium
     - The upper stack-A source is the same series pair as the R0 source,
       and the lower stack sources match each other.
     - ``dvbe_error`` at tt and ``dvbe_error_corners``.
   * - The plan's linear core-difference term of the model left 0.45 mV at
       VREF, a third of the agreement budget, because 2dVBE bends upwards
       when hot.
     - Medium
     - A cubic in T - T0 (0.02 mV left).
     - Row ``model_agreement``; bench ``model`` prints every fit residual.
   * - The model's trimmed-TC spread under mismatch is narrower than the
       transistor samples' (4.79 against 5.35 ppm/C at commit 4c0b3e8),
       because no block bench holds the amplifier bias, the start-up or the
       replica PNPs' own mismatch.
     - Medium
     - Partly fixed. The drawn gain error and op-amp offset move the output
       VBE too, and the return bench adds the base-current return errors to
       the gain and array terms (4.43 ppm/C before it). The difference is
       now 0.8 standard errors of the transistor figure (Model statistics
       narrower than the transistor samples).
     - ``make mc``, section 7 of the quellcurve mismatch records, which sets
       the two distributions side by side.
   * - The stack-B base-current return at B1 has a mismatch sigma of
       0.364 % of I at 27 C against the 0.25 % allowed for replica and
       mirror errors, because its sink pair and PMOS diode run deep in weak
       inversion at 27 nA.
     - Medium
     - Four times the gate area of the sink pair, the diode and its copies
       gave 0.225 %, but slowed the return cold, so start-up at ss, -40 C
       took 112.8 us, and it was reverted. The replica repair of R4.1 then
       fixed it: one copy of the full-current QRB's base current gives
       0.179 % (Stack-B base-current return above its mismatch budget).
     - Record row ``mc_return_b1`` of ``make mc``; ``startup`` at every
       corner.
   * - The first VBE/R_F loop of the curvature correction had -3.3 to 9.1
       degrees of phase margin, because its output bus of 13 long gates put
       a pole inside the crossover. The dV/Rb loop, opened at its sense
       gate, read as positive feedback, because its path through REF and
       QO back to S0 stayed closed.
     - High
     - A smaller and longer pair and short bus units move the crossover
       below the bus pole. Both loops are opened between the second stage
       and the output bus, through which every path passes (Curvature
       correction loops: an unstable VBE/R_F loop and a misleading break).
     - Project rows ``pm_curvature_vbe``, ``pm_curvature_dv``,
       ``gm_curvature_vbe`` and ``gm_curvature_dv`` at every corner at -40,
       27 and 125 C.
   * - Once the loop post printed gain margins, the core loop read 9.94 dB
       at ff, 125 C against 10 dB, with its phase margin at 52 degrees.
     - Medium
     - The op-amp's Miller capacitor and nulling resistor were set again
       with the replica pairs on PG (Core loop: gain margin below 10 dB at
       ff, 125 C).
     - Project row ``gm_core`` at every corner at -40, 27 and 125 C.

3. Second review
================

The first landing was reviewed again, device by device and with the trim
bench run under mismatch (R3.1 to R3.4), and the plan's sections on start-up,
layout, model and datasheet were reviewed by reading (DR8 to DR12). The table
gives each finding with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3.1
     - With PG held at 0 V until 30 us at ff, -40 C, 5.5 V, VREF was 0.61 V
       at 300 us and falling. The op-amp held PG at VDD while the stacks
       discharged with VB above A1, and the 3 uA PG injection could not
       overcome its output stage. The 90 nA seen into A1 was the
       trapezoidal ringing of capacitive currents, below 0.2 nA on average.
     - High
     - qc_startup has a port A1 and lifts it with a switched 1 uA copy of
       the bias unit while the PG-driven copy of I is below its reference,
       so the op-amp's inputs turn over and PG falls.
     - Project row ``startup_pg_held`` at every corner, PG held at 0 V and
       at VDD, -40 and 125 C; ``pm_core`` at every corner.
   * - R3.2
     - Settling was measured against the run's own last samples, so a dead
       core settled onto itself and passed.
     - High
     - The 1 % band is centred on an operating point at the final supply in
       the same ngspice run, and the run fails unless that point is the
       wanted state.
     - ``startup``, ``startup_pg`` and ``dip``; cases in
       tests/test_measure.py in which a wrong level, a dead record or a
       wrong operating point fails.
   * - R3.3
     - The trim bench chose the code again at each sweep supply, which a chip
       cannot do, so the drift at the other supply went unmeasured.
     - Medium
     - scripts/trim_search.py picks the code at 27 C and 3.3 V and holds it,
       moving the supply and the pin levels by alter in the same ngspice
       session, so a mismatch sample keeps its draw.
     - ``tc_trimmed`` at every corner at 3.0 and 5.5 V; cases in
       tests/test_trim.py in which a core that trims to another code at
       5.5 V must keep the code chosen at 3.3 V.
   * - R3.4
     - Under mismatch a third of the parts missed 35 ppm/C after one trim at
       27 C (53.1 ppm/C mean plus three sigma over 30 samples at tt).
     - High
     - The op-amp pair has twice and its load four times the area, the R0,
       output-branch and upper stack-A sources four times, the buffer pair
       and load four times, with Miller capacitors of 9 pF (core) and 6 pF
       (buffer). The row is still missed, because the op-amp offset, the
       PNP array's XTI mismatch and the output-branch source leave a tilt
       that no 27 C trim removes. Op-amp chopping and a curvature correction
       are the remedy (doc/failures/trimmed-tc-mismatch.md).
     - Project row ``tc_trimmed_mismatch`` (trim.tc_ppm at tt, 3.3 V, 30
       samples, mean plus three sigma at most 35 ppm/C), listed in
       signoff/pending; ``make mc``.
   * - DR8
     - A constant offset at VREF becomes a tilt of Vo (1 - T/T0) after the
       27 C trim, and the source ratio error, which falls near 1/T, acts as
       one too, so the trimmed-TC spread is a figure of its own.
     - High
     - Block benches measure each error at -40, 27 and 125 C in one run a
       sample and rank the tilt that the trim leaves (doc/mismatch.md). The
       model takes the op-amp, buffer and array errors as additive terms and
       the source errors as a PTAT gain error, each with its own slope in
       temperature and the covariance of its block samples, and adds the
       base-current return errors to the gain and array terms. 10,000 parts
       drawn from these records give 86.2 % within 35 ppm/C (``make mc`` at
       commit 4c0b3e8).
     - ``make mc``: 200 samples a block bench, 30 trimmed transistor
       samples and 10,000 trimmed model parts swept at 3.0 and 5.5 V, with
       the yield against 35 ppm/C and the two distributions side by side.
   * - DR9
     - A fixed 1.21 to 1.27 V start-up window fails a correct part hot.
     - Medium
     - The run fails unless V(A1) - V(B1) at the operating point is within
       3 % of 2 VT ln 8 and the final VREF lies within 1.15 to 1.32 V.
     - ``startup``, ``startup_pg`` and ``dip`` at every corner, cold and hot.
   * - DR10
     - A 10 nA release limit is too loose at VB or A1.
     - Medium
     - The residual is limited at each node the start-up acts on: 3 nA into
       A1 and 10 nA into PG, averaged over the last 50 us of the hot ramp
       run. The bias cell's own start-up is held too.
     - Project rows ``startup_release`` (A1), ``startup_release_pg`` (PG)
       and ``startup_bias`` (0.4 to 2.5 uA, cold and hot).
   * - DR11
     - The model leaves out the closed trim switches and R1/R0 against
       temperature, which use up most of the 1.5 mV agreement budget.
     - Medium
     - The model tabulates R1 above S4 and one trim step against R0 every
       15 C from the extracted array in the model bench's own core run, and
       adds the closed switches' resistance, fitted against temperature and
       supply from a qc_trim block run at 3.0, 3.3 and 5.5 V.
     - Row ``model_agreement`` at tt (bench ``model``), and the fit cases in
       tests/test_model.py.
   * - DR12
     - A supply term taken from the rejection in dB has no sign.
     - Low
     - A signed slope fitted from the model bench's own runs at 3.0, 3.3 and
       5.5 V: the core at code 1111 (no switch closed, since the switches
       have their own supply term), and the op-amp and buffer offsets.
     - Bench ``model`` prints the model's VREF at 3.0 and 5.5 V beside the
       whole circuit's (``vref_3v0_v``, ``circuit_vref_3v0_v`` and the same
       at 5.5 V).

4. Fourth review
================

The landing with the model, the long statistics and the datasheet was
reviewed device by device, with operating points at sf, ss and ff and
held-back cases on the whole circuit (R4.1 to R4.4), and the plan for the
curvature correction and the output gain was reviewed by reading, by hand
calculation from the kit's cards and by simulation studies of the
candidates (DR13 to DR22), and the records were checked against reruns
(R4.5). Every figure named below is on the schematic unless it says
otherwise. qc_array is simulated from its extracted netlist in every signoff
run, and since that extraction is capacitance only, every DC figure of the
extracted core equals the schematic's.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R4.1
     - The replica sources did not carry the currents they copy: the w=2
       stack-B source ran 24 % and the single w=16 stack-A source 6.4 % high
       at sf, -40 C, so the returns over-compensated by a beta-dependent
       share and the least-TC VREF moved by 4.7 mV between tt and sf.
     - High
     - Both replicas are fed from the R0 source's own w=32 l=18 series pair,
       and QRB runs at the full I in 16 units at stack B's density, its
       base current returned 1:1 at B1 and RB. The worst replica error is
       0.0073 % (ff) and the least-TC shift at sf 0.53 mV.
     - Project row ``replica_current`` (bench ``replica``, within 1 % from
       -40 to 125 C at every corner); ``dvbe_error``, ``tc_trimmed`` and
       ``least_tc_shift`` at every corner; record rows ``mc_return_a1``,
       ``mc_return_b1`` and ``mc_return_s0`` of ``make mc``.
   * - R4.2
     - The line bench swept the supply from a plain operating point with no
       check of the state, so a dead core passed the 55 dB row.
     - Medium
     - bench/line.sp records V(A1) - V(B1) and the temperature beside VREF,
       and its post fails unless both ends of the sweep are the wanted state
       with VREF within 1.15 to 1.32 V.
     - ``line_rejection`` at every corner; cases in tests/test_measure.py
       in which a dead record fails and a recorded wanted run passes.
   * - R4.3
     - 10 uA pushed into VREF took the buffer to 34.3 degrees at ss, -40 C.
     - Medium
     - The divider's 5 uA flows through the output PMOS, which keeps 15 uA
       with 10 uA pushed in, and the nulling resistor is 22 kOhm, placed on
       the output pole at that current (qc_buffer: phase margin with
       current pushed into VREF).
     - Project rows ``pm_buffer_load`` (10 pF, 10 uA drawn and pushed in),
       ``pm_buffer_light`` (1 pF, the same loads and none) and
       ``gm_buffer``, at every corner at -40, 27 and 125 C.
   * - R4.4
     - Capacitance-only extraction leaves every DC row blind to the
       layout, and array_ratio checked connectivity, not the wire budget.
     - Low
     - signoff/qc_array.toml judges ``array_ratio`` on the extraction with
       parasitics = "rc", which gives 0.026 to 0.031 %, and the layout
       script prints its own figure from its geometry (metal in series with
       R0 and R1, 0.027 % of R1/R0). The rows of signoff/quellcurve.toml
       stay on the capacitance-only extraction.
     - Row ``array_ratio`` of signoff/qc_array.toml (at most 0.05 % at tt,
       ss and ff) and its planted layout fault.
   * - DR13
     - The output level was planned from the wrong VG0, so a corrected core
       with the planned gain of 1.06 would miss the VREF rows.
     - High
     - G was set from the corrected core's least-TC V(REF) of 1.1665 V at
       tt: G = 17/16 by unit count of the divider, and the step strips
       scaled to 11.30 um, so the pin sees 8 mV steps and about 60 mV, and
       the trim target is 1.2393 V (``make target``).
     - ``vref_untrimmed``, ``function_typical`` and ``function_corners`` at
       every corner; the ladder rows ``trim_step_min``, ``trim_step_max``,
       ``trim_range_low`` and ``trim_range_high``.
   * - DR14
     - A 1 uA divider puts a pole in the buffer loop that a loop bench
       probing into INN would not see.
     - High
     - The divider is one 15.5 kOhm strip over sixteen (about 4.7 uA), in
       its own subcircuit qc_buffer_divider, and bench/loop_buffer.sp opens
       the loop between OUT and the divider top.
     - ``pm_buffer`` and the project rows of R4.3.
   * - DR15
     - Tilt, not bow, sets the tail of the trimmed drift under mismatch.
     - High
     - No circuit change: the correction removes the bow, and the op-amp
       offset's tilt is left for the chopping of the next step.
     - Project row ``tc_trimmed_mismatch`` (30 parts, mean plus three
       sigma), listed in signoff/pending while missed; ``make mc`` reports
       the model's 99.9th percentile and yield.
   * - DR16
     - The planned replica fix either stays narrow or triples the PG bus.
     - Medium
     - Two source pairs instead of eight, about 2,000 um2 more on PG. The
       op-amp's Miller capacitor went to 11.3 pF and its nulling resistor
       to 29.5 kOhm for the moved bus pole (Core loop margin lost to the
       replica source pairs).
     - ``pm_core`` and project row ``gm_core`` at every corner at -40, 27
       and 125 C; ``replica_current``; ``mc_return_b1``.
   * - DR17
     - A correction current entering below R1 is not a ratio of resistors.
     - Medium
     - The correction current dV/Rb enters at REF, from a copy of the
       current through Rb, a chain of R1's own strip.
     - ``tc_trimmed`` at every corner and the ladder rows.
   * - DR18
     - With the buffer's capacitor returned through a plain cascode, the
       loop flattens above gms/Cc at about -3.4 dB at every corner, and the
       pole pair of node x and OUT peaks through that plateau near -180
       degrees: the project's own trial kept 1.3 to 2.6 dB of gain margin
       (qc_buffer: indirect compensation through a cascode). The loop post
       took the first unity crossing only and printed no gain margin, so a
       loop that rose back through 0 dB read a large margin.
     - High
     - qc.measure.loop_margins finds every unity crossing and every crossing
       of -180 degrees, and the post prints the worst of each. Where the
       phase never reaches -180 degrees it prints the near miss (the largest
       loop gain within 30 degrees of it) as the gain margin, and a record
       that never comes within 30 degrees fails. The buffer's output stage
       stops following VDD through a regulated cascode on both sides of the
       pair (w=8 l=0.5), each gate driven by a one-transistor NMOS boost
       amplifier (w=1 l=8) with a 1 uA PMOS load from the buffer's own IB,
       and the 5 pF capacitor returned through about 0.75 kOhm into the
       output-side cascode's source.
     - Project rows ``gm_core``, ``gm_buffer``, ``gm_curvature_vbe`` and
       ``gm_curvature_dv`` (10 dB at every corner); cases in
       tests/test_measure.py with a loop that rises back through 0 dB and
       one whose phase never reaches -180 degrees. For the output stage,
       stretch row ``psrr_100k_stretch`` and project rows ``psrr_1k``,
       ``pm_buffer_load``, ``pm_buffer_light`` and ``gm_buffer`` at every
       corner. The study's stage as given oscillated at the end of every
       start-up run, because its output-side boost loop had no phase margin
       (qc_buffer: output stage with regulated cascodes). In the CI run at
       commit a39b454: 34.0 dB or more at 100 kHz, 65.2 dB or more at 1 kHz,
       69.7 degrees and 17.1 dB or more.
   * - DR19
     - REF's own 215 kOhm adds to the input filter's resistance, so at ss,
       -40 C its time constant is 29.8 us at 20 pF and 7.4 us at 5 pF, and
       the filtered VREF reaches its 1 % band at about 172 us with 20 pF,
       past the 100 us start-up rows.
     - High
     - The filter between REF and the buffer's input is 1 MOhm of
       res_high_po and 4.9 pF of cap_mim_m3_1, at most 5 pF, and the
       start-up budget is REF's settling plus 4.6 time constants within
       85 us. A larger filter needs a bypass switch until the release.
     - ``startup`` and project rows ``startup_fine``, ``startup_pg_held``
       and ``supply_dip`` at every corner, cold and hot, with the filter in
       place. In the CI run at commit a39b454: 62.1, 88.3, 71.1 and 27.1 us
       at worst.
   * - DR20
     - A cascode in the buffer's output branch alone pins that drain at 0.78
       to 0.97 V while the diode side follows VDD, and the pair's offset of
       0.33 to 2.80 mV moves VREF by 1.84 mV from 3.0 to 5.5 V at ff, 125 C,
       taking the DC rejection to 61 to 65 dB.
     - Medium
     - Matched cascodes on both sides of the pair, of the same W/L and on
       the same gate drive, as the regulated cascode of DR18 places them.
     - ``line_rejection`` at every corner, ff, 125 C and ss, -40 C among
       them: 72.2 dB at worst (ff, 125 C) in the CI run at commit a39b454.
   * - R4.5
     - The records quoted figures of earlier runs (the layout notes' VREF,
       sigma and box, the review's trim target and release limit), README
       and Makefile named a machine's path, ``make sim`` ran 90 mismatch
       samples for 12 minutes at one corner, a fault patch applied only
       with fuzz, and the datasheet gave an integrator no minimum and
       maximum, no supply current over corners, no load regulation, no
       absolute ratings, no start-up overshoot, no trim-pin levels, no
       word that VREF is referred to VSS, and tables that a web viewer
       does not show.
     - Low
     - The records are checked against named runs. The Makefile and
       scripts take the kit from PDK_ROOT and KLayout's Python from
       PYTHON_EXE and stop when either is unset. ``make sim`` runs one
       corner with no mismatch samples unless SAMPLES asks, and prints each
       row's conditions, limit and verdict. scripts/datasheet.py writes
       its sections into doc/datasheet.rst between markers, from the spec
       records of a sign-off run, the transistors' ratings in the SkyWater
       SKY130 PDK documentation, the kit's cards, and the datasheet benches
       ``load``, ``trim_pin`` and ``terms``, and names the run of every
       figure. scripts/model_report.py and scripts/block_area.py write
       their sections the same way.
     - tests/test_datasheet.py (a missing or garbled record and a missing
       section fail); ``make datasheet``; ``patch --dry-run -F0 -p1`` of
       each fault on a copy of the tree; ``make sim CORNER=ss TEMP=-40``
       timed.
   * - DR21
     - A resistor-TC mix in R1 moves the least-TC VREF with the res corners
       by up to +7.6 and -10.2 mV.
     - High
     - Not used. The correction is a ratio of like devices: QF and QO are
       the same PNP unit, and R_F and Rb are R units of R0 and R1.
     - Project row ``least_tc_shift`` (the least-TC VREF of each corner
       within 2 mV of tt's, bench ``least_tc``) at every corner and at the
       crossings of ``make corners``.
   * - DR22
     - A super-PTAT bias of QO from linear currents corrects nothing.
     - High
     - The VT ln(T/T0) injection: dV = VBE(QO) - VBE(QF at VBE/R_F) across
       Rb, QF's base current returned from its own replica, and a copy of
       the Rb current sunk from QF's emitter so QF carries VBE/R_F alone
       (Curvature correction weakened by the feed of QF). The two loops of
       qc_curvature take their bias from the bias cell's IBC output. The
       dV loop's offset is 0.43 mV sigma against its 0.3 mV aim (dV/Rb loop
       offset above its budget).
     - ``tc_trimmed``, project rows ``tc_trimmed_budget`` (20 ppm/C) and
       ``least_tc_shift`` at every corner, stretch row
       ``tc_typical_stretch``; ``pm_curvature_vbe``, ``pm_curvature_dv``
       and their gain margins; record row ``mc_curvature_offset`` of
       ``make mc``.

5. Fifth review
===============

The curvature-correction landing was read at commit c7c0758 (the changed
cells, the sign-off configuration, the CI script and the pending list) and
run: CI on a clean clone with an empty HOME, the start-up bench with VREF,
REF, PG and the correction's nodes saved at the four locked corners, cold and
hot, and a trimmed-drift batch of 20 parts with seeds the project never ran.
The table gives each finding with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R5.1
     - VREF overshoots during the 20 us supply ramp: 1.490 V (tt), 1.575 V
       (ss), 1.556 V (ff) and 1.418 V (sf) at 125 C, and 1.808 V at ss,
       125 C, 5.5 V, while REF is still near 0.4 V. The buffer's output
       PMOS conducts before its bias and loop are up and pulls VREF toward
       the rising supply, and no row held the peak.
     - High
     - The buffer's output stage stays off until its bias and loop are up
       (the regulated-cascode stage of DR18), and the input filter of DR19
       slows REF's step into the buffer.
     - Project rows ``startup_peak`` and ``dip_peak`` (at most 1.36 V, 10 %
       above VREF) at every corner at -40 and 125 C, and at the crossings
       of ``make corners``. In the CI run at commit a39b454: 1.242 V and
       1.270 V at worst.
   * - R5.2
     - ``startup_fine`` (0.05 % within 100 us) read 120.2 us at ss, -40 C,
       3.0 V: the first stage of the correction's dV/Rb loop starts at 0 V
       and charges its 3 pF with about 25 nA until the second stage
       conducts near 90 us (dV/Rb loop of the correction starts from a dead
       zone).
     - Medium
     - A start aid lifts the first stage to the second stage's threshold
       until the loop conducts and leaves no current in its output
       afterwards, since any leakage there is an offset times R1/Rb.
     - Project rows ``startup_fine`` and ``startup`` at every corner, cold
       and hot, and at the crossings; project row ``startup_release_o2``
       (the aid's current into the loop, 10 pA at ff, 125 C); the dV/Rb
       loop's offset record ``mc_curvature_offset`` unchanged (0.4297 mV,
       ``signoff sim mc/quellcurve_mc.toml curvature_offset`` at commit
       5d06379). In the CI run at commit a39b454: 88.3 us and 4.39 pA.
   * - R5.3
     - A batch of 20 parts at tt with seeds the project never ran, each
       trimmed once at 27 C and 3.3 V, gave a mean of 12.0, a sigma of 8.26
       and a mean plus three sigma of 36.8 ppm/C, all 20 within 35 ppm/C,
       in agreement with the project's 30 parts. The tail is the tilt that
       the trim makes of each part's constant errors, led by the op-amp
       offset.
     - Medium
     - The chopped mode of the op-amp and the dV/Rb loop.
     - Project row ``tc_trimmed_mismatch`` judged in the chopped mode, with
       the unchopped population kept as a record; listed in
       signoff/pending until then.
   * - R5.4
     - A patch run's backup, scripts/layout_array.py.orig, was committed.
     - Low
     - Removed, and ``*.orig`` and ``*.rej`` are kept out of the tree by
       .gitignore.
     - None beyond the tree.
   * - R5.5
     - The output noise is set by the substrate PNP's flicker: 66 uV rms
       from 0.1 to 10 Hz at tt and 112 uV at sf (code 1111, ``make
       datasheet`` at commit 8824833), the array's PNPs giving 45 to 83 %
       of the power and the op-amp 7 to 19 %. The card's base-current
       flicker makes a PNP's noise voltage fall only as the current to the
       power -0.35, and chopping the op-amp removes its own share only.
     - Low
     - The datasheet states the noise in rms and peak to peak, its source
       and what chopping leaves as a limit of use, and the noise bench
       prints each block's share. Larger core currents are later work.
     - The noise bench's shares by block at every locked corner (``make
       datasheet``, section 8.1 and section 9 of the datasheet).
   * - R5.7
     - The block does not load on the kit's standard ngspice library
       (libs.tech/ngspice/sky130.lib.spice): an operating point at tt stops
       with "could not find a valid modelname" at the op-amp's input pair
       (nfet_g5v0d10v5 w=112 l=7). signoff simulates on the kit's combined
       cards, where it loads, so every row passed. The finding put the end
       of the binned cards at 20 um a finger and counted 18 devices beyond
       it. The kit's tt, ss, ff, sf and fs cards of nfet_g5v0d10v5 and
       pfet_g5v0d10v5, read here, end at 100 um of width and of length, and
       ngspice picks the bin by the whole width, so the two devices of the
       op-amp pair were the only ones beyond a bin.
     - Medium
     - The op-amp pair is seven parallel units of w=16 a side, 112 um in
       all. The other wide devices (the matched sources w=32, the dV/Rb pair
       w=40, the buffer's pair w=64) are drawn as fingers of at most 20 um,
       which keeps one mismatch draw a device and the offset records
       (The block on the kit's standard ngspice library). A bench loads the
       hand-written cells on the standard library.
     - Bench ``kit_library`` and project row ``kit_library_vref`` at tt:
       1.2404 V on the standard library against 1.2396 V on the combined
       cards (``signoff sim`` at commit e2571b5); every row at every corner
       with the devices split.
