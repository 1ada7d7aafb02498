# Trim pull-downs drew microamps from a pin held high

## Failure

The first qc_trim pulled each TRIM pin down through three nfet_g5v0d10v5
w=0.42 l=20 in series with their gates on VDD. A pin held high drew 1.3 uA
at 3.0 V and 5.2 uA at 5.5 V (tt, 27 C, development deck), up to 21 uA for a
code of 1111, which the chip's logic would have to supply.

## Cause

With the gates on VDD the stack runs in strong inversion, and its current
grows with the square of the supply.

## Fix

One w=1 l=4 device per pin with its gate on S0, one VBE above VSS. It runs
near threshold and draws 0.2 to 7 nA across the corners (0.45 to 0.80 V on
the gate, development deck pd.sp), which is enough to hold a floating pin at
0 V. The `floating_trim_pin` row reads the same VREF with TRIM2 floating as
with it driven low.
