# qc_buffer: indirect compensation through a cascode

## 1. What failed

To raise the 100 kHz supply rejection, the 5 pF compensation capacitor was moved from the first-stage output (node x) to the source of an NMOS cascode (w=8 l=1) placed above each input transistor. The cascode gates were biased from the IB pin, which was raised by a second diode (w=2 l=1) stacked on the mirror diode. The nulling resistor was kept in series (res_high_po l=4, about 0.9 kOhm). Rejection rose to 54 to 60 dB, but the gain margin collapsed. The loop gain stayed within a few tenths of a decibel of 0 dB from the unity-gain frequency up to the -180 degree crossing at 3.0 to 4.3 MHz, and at ss 125 C it came back above 0 dB (peak +0.47 dB) after the first crossing.

The loop-gain runs (Tian's method) gave the following figures.

| Corner | Phase margin (deg) | Unity gain (MHz) | Gain margin (dB) | Rejection at 100 kHz (dB) |
| --- | --- | --- | --- | --- |
| tt 27 C 3.3 V | 84.5 | 1.48 | 2.0 | 57.2 |
| ff -40 C 5.5 V | 69.2 | 2.30 | 2.6 | 60.3 |
| ss 125 C 3.0 V | 93.9 | 0.96 | 1.3 | 54.3 |
| sf -40 C 3.0 V | 78.8 | 1.88 | 2.4 | not run |

A larger nulling resistor made it worse. With l=12 (about 2.8 kOhm) the phase margin at tt 27 C fell to 17 degrees.

## 2. Cause

The feedback current now enters through the cascode, so its 1/gm (about 30 kOhm at 2 uA) forms a left-half-plane zero with the 5 pF near 1 MHz, right at the unity-gain frequency. This zero flattens the loop gain instead of letting it fall. Node x no longer sees the Miller capacitor, so the 1.6 pF gate of the 20-unit output stage and the 10 pF load form a complex pole pair at 3 to 4 MHz. That pair turns the phase through -180 degrees while the gain is still close to 0 dB.

## 3. Fix

The cell keeps the direct Miller capacitor with the nulling resistor from node x, which meets every margin requirement. Indirect compensation would need a much smaller output device at node x, which in turn needs a smaller load and gives away input offset. It also raises the IB pin to two gate-source voltages. It was not pursued in this cut.
