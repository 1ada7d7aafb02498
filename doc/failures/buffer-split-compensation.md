# qc_buffer: split Miller and cascode compensation

## 1. What failed

As a compromise between plain Miller and indirect compensation, the compensation was split into a capacitor from the cascode source to OUT and a smaller Miller capacitor with the nulling resistor from node x to OUT. The cascode and its bias were the same as in the indirect compensation trial. Every split raised the 100 kHz rejection above the 25 dB goal, but it took phase and gain margin away from the plain Miller design.

The three splits gave the following figures at tt 27 C 3.3 V, ff -40 C 5.5 V and ss 125 C 3.0 V.

| Cascode capacitor | Miller capacitor | Nulling resistor | Phase margin (deg) | Gain margin (dB) | Rejection at 100 kHz (dB) |
| --- | --- | --- | --- | --- | --- |
| 3.2 pF | 1.25 pF | 6.9 kOhm | 57.0 / 47.3 / 65.8 | 7.9 / 7.2 / 8.7 | 32.2 / 35.5 / 29.0 |
| 4.05 pF | 0.8 pF | 6.9 kOhm | 66.5 / 55.9 / 75.5 | 6.7 / 6.2 / 7.2 | 35.8 / 39.1 / 32.6 |
| 2.45 pF | 1.8 pF | 10.4 kOhm | 52.7 / 43.8 / 60.8 | 9.7 / 8.7 / 10.8 | 29.2 / 32.5 / 26.0 |

The third split failed the 45 degree requirement at ff -40 C 5.5 V. The other two passed it, but with 6 to 9 dB of gain margin against 22 to 25 dB for plain Miller, and with 3 to 12 degrees less phase margin at ff cold.

## 2. Cause

The part of the compensation that goes through the cascode brings the same flat loop gain and high-frequency pole pair as full indirect compensation, only scaled down. The Miller part restores damping but also restores the coupling of node x to OUT that limits the rejection.

## 3. Fix

No split was kept, because the rejection goal must not be bought with stability margin. The cell uses plain Miller compensation and reaches 17.5 to 24.0 dB at 100 kHz. The 25 dB goal for VREF remains open at the buffer level.
