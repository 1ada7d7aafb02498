# Core loop margin lost to the replica source pairs

## Failure

With both replicas fed from the R0 source's w=32 l=18 series pair (QRB at
the full I in 16 units) and the op-amp's nulling resistor still at l=100
(23 kOhm), pm_core fell to 45.8 degrees at ff, -40 C, 5.5 V against the
45 degree limit and the 50 degree aim, and to 46.8 and 47.6 degrees at 27
and 125 C (`signoff sim signoff/quellcurve.toml loop_core --corner
tt_027C_3v30,ss_n40C_3v00,ff_125C_5v50,sf_n40C_3v00 --schematic`, on the
replica change of commit 8c27ea3 before its nulling resistor).

## Cause

The two pairs add about 2,000 um2 of gate to PG, so the bus pole, the op-amp's
second pole, moved down, and the zero of the 23 kOhm resistor no longer sat
on it.

## Fix

xrzero is l=150 (about 34 kOhm), with xccomp unchanged at 9 pF. The same run
at commit 8c27ea3 gives 53.8 to 67.7 degrees at the four locked corners and
three temperatures, the least at ff, -40 C. The gain margin, read from the
same loop records, is 10.8 dB or more (10.8 at ff, -40 C); l=160 gave 55.2
degrees but 10.8 dB at ff, 27 C, and l=130 50.8 degrees.
