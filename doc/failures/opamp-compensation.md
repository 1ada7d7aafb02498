# qc_opamp: compensation margins after the pair was widened

With Cc = 5 pF and a 20 kOhm nulling resistor, the core loop had 64 to 67 degrees of phase margin with the first pair. Widening the pair to w=80 l=5 raised its gm/ID from 15 to 19 at 27 C, and the phase margin fell to 57.4 degrees (sf, -40 C, 3.0 V) with the crossover at 0.74 MHz. This still met the 45 degree limit but left little room for the full chip.

Raising the resistor to 30 kOhm restored 66.3 to 70.4 degrees, but the gain margin dropped to 7.8 dB (ff, -40 C, 5.5 V). Above the zero, the loop gain flattens near the product of the feedback factor (about 0.5), gm1 and (Rz - 1/gm2), and this plateau sat only 8 dB below unity where the phase reached -180 degrees at 2.6 MHz.

The final values are Cc = 6 pF (55 um by 55 um) and Rz = 23 kOhm (l=100). Across all corners at -40, 27 and 125 C, the phase margin is 68.3 to 71.2 degrees and the gain margin is 10.7 to 14.3 dB.
