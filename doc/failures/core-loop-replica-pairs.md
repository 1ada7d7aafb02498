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

xrzero went first to l=150 (about 34 kOhm), with xccomp unchanged at 9 pF,
which gave 53.8 to 67.7 degrees at the four locked corners and three
temperatures (commit 8c27ea3). The loop post of the merged buffer work then
printed its gain margin, 10.4 dB at ff, 125 C against the 10 dB of row
gm_core. A larger Miller capacitor raises both margins, as a scan of the
same run (with --samples 0) over the two devices on merge commit c192bf1
showed.

| xrzero | xccomp | Least phase margin | Least gain margin |
|---|---|---|---|
| l=150 | 9 pF | 53.8 degrees | 10.4 dB |
| l=140 | 10.1 pF | 57.6 degrees | 11.4 dB |
| l=150 | 10.1 pF | 59.2 degrees | 11.3 dB |
| l=130 | 11.3 pF | 60.7 degrees | 12.3 dB |
| l=150 | 11.3 pF | 64.1 degrees | 12.0 dB |

xrzero is l=130 (29.5 kOhm) and xccomp 11.3 pF (w=75 l=75). At commit
1c74cea the loop runs at 207 to 335 kHz with 60.7 to 72.9 degrees and 12.3
to 14.1 dB, the least of both at ff, and the start-up rows are unchanged
(42.6 us for startup and 55.6 us for startup_pg_held at ss, 125 C).
