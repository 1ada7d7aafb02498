# dV/Rb loop of the correction starts from a dead zone

## Failure

At ss, -40 C, 3.0 V, VREF from a 20 us supply ramp stands 3.9 mV below its
final 1.2402 V from 30 to 90 us, then rises onto it and settles within
0.1 mV only after about 140 us. The startup row, which asks for 1 % (12 mV),
reads 42.6 us and is met, but the datasheet's line-step bench, which needs
VREF flat to 0.1 mV before its first edge at 150 us, failed there with
0.25 mV of movement from 130 to 150 us (`make datasheet` at commit 412b59d,
bench line_step at ss_n40C_3v00). A scratch deck that ramps the supply as
bench/startup.sp does and records the nodes of qc_curvature (`signoff sim`
of a scratch configuration including signoff/quellcurve.toml, corner
ss_n40C_3v00, circuit of commit e9293eb) showed the cause.

With the buffer's 1 MOhm and 4.9 pF input filter in the path, the row
startup_fine (0.05 % within 100 us) read 139.6 us at ss, -40 C, 3.0 V and
123.5 us at ss, -40 C, 5.5 V (`signoff sim signoff/quellcurve.toml startup
--corner ss_n40C_3v00 --at temp=-40`, and the same bench of
corners/quellcurve_corners.toml at ss_n40C_5v50, commit 03ceb98).

## Cause

The first-stage output o2 of the dV/Rb loop starts at 0 V, and the second
stage xn2o conducts only once o2 reaches its VGS, about 0.93 V cold. Until
then no current flows in Rb, so CX equals CE and the pair sees only dV, about
2.3 mV at -40 C, which charges the 3 pF of xc2 with about 25 nA. o2 took
from 30 to 90 us to cross the second stage's threshold, and the loop, whose
crossover is 8 kHz cold, then settled slowly. Hot, dV is about 40 mV and the
loop starts at once.

The attempts below showed a second effect. The pair's tail node and well
charge slowly, so the pair conducts only from about 30 us. Its load mirror
then needs about 10 us to charge the 3.8 pF of d2, and during that time the
output half of the pair drives about half the tail into o2 with nothing to
sink it. A start aid that only sources current into o2 cannot stop that.

## Attempts

Every figure is startup_fine from `signoff sim signoff/quellcurve.toml
startup --corner tt_027C_3v30,ss_n40C_3v00,ff_125C_5v50,sf_n40C_3v00 --at
temp=-40,125` and the same bench of corners/quellcurve_corners.toml at
ss_n40C_5v50, on working states of commit 03ceb98.

1. xc2 returned to VDD instead of VSS, so that the ramp pulls o2 up and the
   second stage starts on. VREF overshot to 2.14 V at 30 us with the full bus
   current in REF, and settled within 0.1 mV at about 100 us (scratch run of
   the failure above). xc2 stays on VSS.
2. A 0.45 uA source into o2 through an NMOS follower whose gate sat on a
   replica of the second stage's VGS, switched off once a copy of the loop
   current exceeded a reference of about 7 nA. The aid released at about
   33 us, before the load mirror was up, and the mirror's delay then drove o2
   to 1.22 V. The row read 86.7 us at ss, -40 C, 3.0 V, 54.6 us at ss, -40 C,
   5.5 V and 85.5 us at ss, 125 C, 3.0 V, with VREF 11 to 27 mV above its
   final value cold at tt and at ff, 125 C, 3.0 V.
3. o2 tied through an NMOS switch to a low-impedance copy of the second
   stage's VGS, which absorbs the pair's current as well as supplying it, and
   released by a sense device on the load mirror's gate, d2. The copy is N
   second stages fed with 0.45 uA, so N sets the loop current while the tie
   holds. A tie above the cold loop current overshoots after release, and a
   tie below the hot one holds the loop back until the mirror runs.

The table below gives the row for each N of attempt 3, in us.

| N | ss, -40 C, 3.0 V | ss, 125 C, 3.0 V | sf, -40 C | tt, -40 C | ss, -40 C, 5.5 V |
|---|---|---|---|---|---|
| 16 | 73.8 | 89.8 | 74.1 | 56.8 | 72.6 |
| 8 | 69.8 | 89.0 | 74.6 | 64.5 | 69.4 |
| 4 | 65.2 | 88.0 | 74.6 | 68.7 | 66.3 |
| 2 | 81.5 | 86.7 | 74.2 | 68.9 | 63.4 |
| 1 | 83.4 | 85.4 | 74.0 | 69.2 | 59.1 |

The switch was first w=1 l=2, which left 17.7 pA out of o2 at ff, 125 C,
5.5 V, 10 pA of it in the channel at zero gate drive and the rest in its
junction (a scratch copy of the cell with a 0 V source in the switch's lead).
At w=0.42 l=10 it leaves 4.2 pA, and w=0.42 l=4 left 5.0 pA.

## Fix

Attempt 3 with N = 8 and the w=0.42 l=10 switch. A four-device PMOS chain on
the tail's bias pulls the switch gate, hold, to VDD with 23 to 46 nA, and a
w=1 l=20 NMOS on d2 pulls it to VSS. With the mirror fully on, that sense
carries 2.8 to 4.1 times the pull-up at the locked corners, cold and hot, so
hold falls when the mirror reaches about a third of its current. Hold then
sits at 30 to 42 mV, the switch and the copy's feed are off, and the copy
draws nothing. At ss, -40 C, 3.0 V the tie holds o2 near 1.0 V from 32 to
44 us (0.926 V final) and releases at 46 us, and VREF comes within 0.41 mV
above its final value.

The table below gives the start-up rows of the circuit of commit c3b3cd8 in
us, with the same case before the aid in parentheses (`signoff sim
signoff/quellcurve.toml startup startup_pg dip --corner
tt_027C_3v30,ss_n40C_3v00,ff_125C_5v50,sf_n40C_3v00 --at temp=-40,125`, and
startup of corners/quellcurve_corners.toml at its six crossings, against the
same runs at commit 03ceb98).

| Row | Limit | Worst hot | Where | Worst cold | Where |
|---|---|---|---|---|---|
| startup_fine, locked corners | 100 | 88.2 (88.1) | ss, 3.0 V | 74.5 (77.3) | sf, 3.0 V |
| startup_fine, crossings | 100 | 81.9 (81.2) | ff, 5.5 V, high passives | 70.9 (115.6) | ff, 5.5 V, high passives |
| startup, locked corners | 100 | 62.0 (62.0) | ss, 3.0 V | 54.7 (62.1) | ss, 3.0 V |
| startup_pg_held | 100 | 70.2 (75.0) | ss, 3.0 V, PG at VDD | 70.7 (65.8) | ss, 3.0 V, PG at 0 V |
| supply_dip | 100 | 17.2 (17.1) | ss, 3.0 V | 27.5 (29.7) | ss, 3.0 V |

The case that failed, ss, -40 C, 3.0 V, now settles to 0.05 % in 67.9 us,
and ss, -40 C, 5.5 V in 70.8 us. Hot, the worst settling is that of the core
and the filter, as it was before the aid. The aid's current in the settled
run at ff, 125 C, 5.5 V is 4.39 pA out of o2, read in bench/startup.sp from
the switch's channel and drain junction currents (a scratch copy of the cell
with a 0 V source in the switch's lead read 4.15 pA). Against the pair's 5.0
uS there, that is 0.9 uV at its input. Row startup_release_o2 holds it to 10
pA, 2 uV.

## Status

Met. startup_fine is met at the locked corners and at the six crossings.
The loop margins moved by 0.2 degrees and 0.2 dB at most (pm_curvature_dv
64.6 degrees and gm_curvature_dv 21.9 dB or more), and the trimmed drift and
the least-TC VREF at tt and sf by 0.01 ppm/C and 0.01 mV.
