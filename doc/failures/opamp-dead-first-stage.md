# Op-amp held PG high after PG was forced to 0 V

## Failure

In the `startup_pg` bench at ff, 125 C, 5.5 V, PG is held at 0 V through
the supply ramp and released at 30 us. VREF ended at 0.18 V at 300 us
instead of 1.226 V (`signoff run`, first whole run).

## Cause

While PG is held low, VB runs far above A1 and the op-amp drives N1 down to
0.43 V. After release the core collapses, both inputs fall to about 0.2 V and
the input pair is cut off. N1 then recovers only through the Miller capacitor
on a few nA of pair leakage, so the output PMOS stays on with 31 uA against
the 16 uA sink and the 3 uA start-up injection, and PG stays near VDD for
about 1 ms.

## Fix

Two matched 0.5 uA pull-ups, mirrored from IB, feed N1 and NM. They cancel in
normal operation, and with the pair cut off they lift N1 within a few
microseconds. The second-stage sink went from 16 to 12 units so the output
devices keep the mirror's density of 1.5 uA a unit. The 125 C case now
settles in 56.7 us. The same case at -40 C still fails, see
startup-pg-held-cold.md.
