# qc_opamp: loop gain from a large-L break overstated the phase margin

On the first version of the cell (Cc = 5 pF, Rz = 20 kOhm), a check of the Tian result used a 1 MH inductor between OUT and the PG bus and a 1 F capacitor to inject the test signal. At tt, 27 C, it gave 77.3 degrees at 0.48 MHz. The Tian measurement at the same point gave 66.0 degrees at 0.47 MHz.

With the break at OUT, the injected source drives the PG bus directly, so the 4.5 pF bus no longer loads the amplifier output. The output pole then moves up, and the margin looks better than it is. A voltage-only break is valid only where the load impedance is much larger than the driver impedance, and that is not true at a PG bus with this much capacitance.

The loop gain is now measured by Tian's method (one voltage and one current injection) at OUT. As a check, the current was also injected on the PG side of the break, and the result was the same (70.2 degrees, 495 kHz, 13.2 dB gain margin at tt, 27 C).
