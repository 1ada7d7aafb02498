# Core characterisation run settled at a false point when cold

## Failure

The model bench's first core run closed the loop of qc_mirrors and qc_array
with a linear voltage-controlled source from V(VB) - V(A1) to PG, gain 1e4.
At the first point of the temperature sweep, -40 C, PG settled at about
303 V, and the points from -25 C up were in the wanted state (a scratch run
of the same deck on the tt section with the extracted core, sweep in 15 C
steps).

## Cause

The sweep starts at -40 C from the nodeset alone. An unbounded loop source
gives the Newton iteration a solution far outside the supply, in which
every PMOS source is off and VB and A1 float.

## Fix

The loop source is bounded: PG = VDD - 1.4 V + tanh(1e5 (V(VB) - V(A1))),
so PG can never leave a volt around its running level. The bench also
checks the state of every point of both core sweeps before it fits
(V(VB) - V(A1) below 0.1 mV, V(A1) - V(B1) within 3 % of 2 VT ln 8, V(S0)
above 0.3 V) and fails otherwise. All 34 points of both sweeps then held the
wanted state, with V(VB) - V(A1) below 1 uV (`signoff sim
signoff/quellcurve.toml model --corner tt_027C_3v30`).
