# Linear core-difference term left a third of the model's budget

## Failure

The model's core difference was first written as the plan has it,
2 VT ln 8 (1 + e0 + e1 (T - T0)). Fitted to V(A1) - V(B1) of the core run
at tt, the line left a residual of 0.116 % of 2 dVBE, about 0.45 mV at
VREF once multiplied by R1/R0, against the 1.5 mV agreement row (scratch fit
of the core run's sweep, -40 to 125 C in 5 C steps).

## Cause

The error of 2 dVBE against 2 VT ln 8 runs from 0.26 % at -40 C to 1.24 %
at 125 C and bends upwards when hot, where the reverse Early and
high-injection terms of the PNP card grow faster than linearly.

## Fix

The error is a cubic polynomial in T - T0 (e0 to e3). The quadratic left
0.20 mV at VREF and the cubic 0.02 mV. The fitted residual is printed by the
model bench as residual_core_difference_mv.
