# Core never started after PG was held at 0 V, ff, -40 C

## Failure

In the `startup_pg` bench at ff, -40 C, 5.5 V with PG held at 0 V until
30 us, VREF was 0.61 V at 300 us and still falling, so the core never
started (`signoff sim signoff/quellcurve.toml startup_pg --corner
ff_125C_5v50 --at temp=-40 --at pg_hold=0`). The row reported 228 us only
because the settling band was centred on the run's own last samples, which
were the dead state. Every other corner and case started.

## Cause

Forcing PG to 0 V drives every source hard (about 100 uA each), and VB rises
to 4.4 V. Once PG is released, the op-amp sees VB far above A1 and drives PG
to VDD, so every source turns off and both stacks discharge through their own
PNPs. With no current in R0, VB equals B1, and it stays 13 to 22 mV above A1
for the rest of the run, with A1 near 1.19 V at 300 us. The op-amp keeps
N1 at 0.31 V and its output PMOS in triode at full gate drive, holding PG
14 mV below VDD. The start-up sees no current in its PG copy and sinks its
3 uA from PG, which the output stage absorbs. The stack current falls
exponentially with the stack voltage, so the discharge slows down and the
core stays in this state.

The 90 nA seen flowing into A1 with every source off is not a physical
current. It was traced with a copy of the run's deck that has a 0 V source in
each branch at A1 and at VB. In the trapezoidal transient the capacitive currents at A1 and VB
alternate in sign from one 0.1 us step to the next, with about 90 nA at the
mirror port and 150 nA at the op-amp gate. Their mean over 250 to 300 us is
0.12 nA from the mirrors (the dying base-current returns) and 0.06 nA out of
the op-amp gate. With `method=gear` the same run shows the same means and
no alternation. A DC operating point with PG forced to VDD gives 26 pA into
A1 at -40 C and 72 pA at 125 C.

## Fix

The start-up now acts on the op-amp's inputs as well as on PG. A new port A1
of qc_startup carries a 1 uA PMOS copy of the bias unit (gate pb), switched
by a PMOS whose gate is the comparator node cmp. While the PG copy of I is
below its reference, cmp is low and the current lifts A1 above VB, the
op-amp turns over and the sink and the PG injection pull PG down. Once the
copy exceeds the reference, cmp rises to VDD and the switch opens.

With the fix, the case settles in 36.8 us against the operating-point VREF
of the same run, and `startup_pg` settles within 52.8 us at every corner,
with PG held at 0 V and at VDD, at -40 and 125 C (`signoff sim
signoff/quellcurve.toml startup_pg --corner
tt_027C_3v30,ss_n40C_3v00,ff_125C_5v50,sf_n40C_3v00 --at temp=-40,125 --at
pg_hold=0,1 --schematic`).
