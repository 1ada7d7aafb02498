# Curvature correction weakened by the feed of QF

## Failure

The first correction fed QF with half of the R_F current (two PMOS units
against R_F's four), to save 1.5 uA and keep dV away from zero when cold.
With Rb of 14 R units the least box TC of V(REF) at tt, 3.3 V was 13.8 ppm/C,
a parabola of 2.7 mV against 4.9 mV without the correction. Feeding QF with
the full R_F current gave 6.8 ppm/C (1.3 mV), and Rb of 11 units only 5.0
ppm/C (0.96 mV). Every figure is least_tc_3v3_ppm of `signoff sim
signoff/quellcurve.toml curvature --corner tt_027C_3v30 --schematic
--samples 0`, on working states before commit cfa1c57.

## Cause

Rb's current dV/Rb enters QF's emitter. It grows from about 20 nA at -40 C to
about 290 nA at 125 C, 25 % of QF's current at 27 C with the half feed and
6 to 24 % with the full feed, so VBE(QF) rises faster with temperature than
VBE/R_F alone would give, and dV loses part of its VT ln(T/T0) shape. A
smaller Rb buys the curvature back only slowly, because the loss grows
with the current.

## Fix

A third copy of the dV/Rb bus feeds an NMOS mirror (xnxd, xnxm) that sinks
the same current from CE, so QF carries VBE/R_F alone. With that sink, Rb
of 11 units over-corrected (8.4 ppm/C, a bowl of 1.6 mV), and 14 units, the
value of the study with ideal feeds, gave 3.2 ppm/C with an S-shaped
residual of 0.6 mV. QF and its replica take the full R_F current (four
units each). Commit cfa1c57 holds the result, and at commit 45b52c4 the
four locked corners read 3.3 to 3.5 ppm/C at their own least-TC V(REF),
4.1 to 5.9 ppm/C after the fixed-voltage trim.
