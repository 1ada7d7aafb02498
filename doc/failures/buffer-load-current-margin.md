# qc_buffer: phase margin with current pushed into VREF

## 1. What failed

The unity-gain buffer lost most of its phase margin when 10 uA was pushed
into VREF. The loop runs below used the qc_buffer cell and loop deck of commit
d85607e, with a DC source `il VREF 0 dc {iload}` and a `cload` parameter added
to the deck (`taskset -c 4-6 signoff sim signoff/quellcurve.toml loop_buffer
--corner CORNER --at temp=-40 --at iload=-10u,0`, one corner a run).

| Corner, -40 C | Phase margin, no load (deg) | Phase margin, 10 uA in (deg) | Gain margin, 10 uA in (dB) |
| --- | --- | --- | --- |
| ss, 3.0 V | 63.3 | 34.3 | 11.6 |
| ff, 5.5 V | 52.8 | 39.5 | 17.9 |
| sf, 3.0 V | 57.7 | 36.7 | 13.9 |

The block bench bench/blocks/buffer_load_step.sp of commit 68dd89e was run
on the cell of d85607e, with its input at 1.24 V. A 10 uA step into OUT rang
back by 30 % of its first excursion at ss, -40 C and by 27 % at ff, -40 C.
Each block run is `ngspice -b` on a copy of the bench whose corner lines name
build/models/SECTION.spice (from `make models`), the temperature and the
supply.

The first try with the gain divider kept the 15.2 kOhm nulling resistor
(commit 8fca854 with xrz set back to l=65). The divider's current lifted the
margin with 10 uA pushed in to 49.1 degrees at ff, -40 C, 51.9 at sf, 52.6 at
tt and 55.3 at ss, all at -40 C, which meets 45 degrees but leaves less than
the 5 degrees of spare that the architecture asks for.

## 2. Cause

The output sink is a fixed 20 uA, so a current pushed into VREF is taken from
the output PMOS. With 10 uA pushed in, the unity-gain cell left the PMOS 10 uA
and about half its gm, and the output pole fell from about 3 MHz towards the
0.5 to 0.9 MHz crossover. The divider's 5 uA also flows through the PMOS, which
then keeps 15 uA, but the nulling zero was still placed for the unloaded
output pole.

## 3. Fix

The divider chain is sized for 5 uA (sixteen 15.5 kOhm strips, seventeen since the gain became 17/16), and the
nulling resistor is 22 kOhm (l=95), which moves the zero down near the output
pole at 15 uA. At commit 68dd89e, over the locked corners at -40, 27 and
125 C, the worst phase margin into 10 pF is 56.2 degrees (ff, -40 C, 10 uA
in), into 1 pF 74.9 degrees, and the worst gain margin 16.6 dB. The six
crossings of corners/quellcurve_corners.toml give 55.4 degrees, 73.7 degrees
and 16.1 dB (`signoff sim CONFIG loop_buffer --corner CORNER`, one corner a
run). The load-step bench gives 8 to 10 % of ringing at tt, 27 C and at ss,
sf and ff, -40 C, and 7 % at ff, 125 C. No bias current was added. The
divider's current raises the supply current at tt from 63.7 uA (CI at commit
db5f2f4) to 69.0 uA.
