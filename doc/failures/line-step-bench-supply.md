# Line-step bench refused for a supply it never used

## Failure

The first `make datasheet` stopped at once with "SIGNOFF ERROR: the deck of
bench line_step never uses {vdd}, which this row or its corners set".

## Cause

bench/datasheet/line_step.sp stepped a fixed supply from 3.0 to 3.5 V at
every corner and held its operating-point nodeset at a fixed level, so the
corner's supply reached nothing in the deck. signoff refuses such a deck,
because a corner's supply would then be silently ignored.

## Fix

The deck steps from {vdd} to 0.5 V above it and back (from 5.0 V at the
most, to stay within 5.5 V), with its operating point at the lower level, and
qc.post line_step takes the same levels from SIGNOFF_VDD. scripts/datasheet.py runs the bench with `--at vdd=3.0` at every
corner, so the datasheet's step is still 3.0 to 3.5 V, and it fails unless
each record says that it started from 3.0 V.
