..
   ---------------------------------------------------------------------------
   design_review.rst: review findings and the runs that cover them
   ---------------------------------------------------------------------------

=============================
quellcurve design review
=============================

1. Findings
===========

The plan was reviewed against the requirements before design work began, and
each finding below was fixed in the plan or in the circuit. The table gives
the failing case, its severity, the fix and the bench or row of
``signoff/quellcurve.toml`` that covers it. Rows of the specification are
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
       for 30 us) and ``supply_dip`` (3.0 V to 1.5 V and back).
   * - DR4
     - A start-up released by a voltage hands over cold at picoamps and takes
       about 0.3 s.
     - High
     - The start-up senses current: it injects until a PG-driven copy of a
       quarter of a source exceeds a reference of one eighth of the bias
       current.
     - ``startup`` at every corner, cold and hot; project row
       ``startup_release`` (injection after release below 10 nA at 125 C).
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
       box TC at tt (1.2312 V, from ``make target``).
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

Simulation showed seven more cases, which are kept as rows or records.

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
     - Not fixed. Four times the gate area of the sink pair, the diode and
       its copies gave 0.225 %, but slowed the return cold, so start-up at
       ss, -40 C took 112.8 us, and it was reverted (Stack-B base-current
       return above its mismatch budget).
     - Record row ``mc_return_b1`` of ``make mc``, listed in
       signoff/pending; ``startup`` at every corner.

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
