# Curvature correction loops: an unstable VBE/R_F loop and a misleading break

## Failure

The VBE/R_F loop of qc_curvature, first drawn with a w=4 l=10 PMOS pair, a
w=2 l=10 second stage and an output bus of w=2 l=20 units, had -3.3 to 9.1
degrees of phase margin and 0 to 4 dB of gain margin at the locked corners
and -40, 27 and 125 C, crossing at 280 to 650 kHz (`signoff sim
signoff/quellcurve.toml loop_curvature_f --corner
tt_027C_3v30,ss_n40C_3v00,ff_125C_5v50,sf_n40C_3v00 --schematic --samples 0
--at temp=-40,27,125`, circuit of commit cfa1c57).

The dV/Rb loop, first opened at the sense gate of its pair, read a negative
return ratio of about -22 at low frequency, which the loop post rejects as
positive feedback, although the circuit held its wanted state.

## Cause

The output bus carried 13 gates of 40 um2 on a diode of 0.375 uA, so its
pole sat near 250 kHz, inside the crossover that the 2 pF capacitor on the
first stage set with the pair's gm and a second-stage gain of about 17.

The dV/Rb loop has a second path that a break at the sense gate leaves
closed: the REF copy of dV/Rb lifts QO's current and so V(S0), the pair's
other input. That inner loop has a gain of about A g VT/I(QO) against A g Rb
for the outer one, about 1 to 14, but above 1 by itself, and the ratio
measured at the gate was the outer gain over one minus the inner.

## Fix

The VBE/R_F pair is w=2 l=20, the second stage w=1 l=20, and the bus unit
w=2 l=5, so the crossover falls to 144 to 401 kHz and the bus pole rises
above it. Both loops are now opened between the second stage's drain and the
output bus (ports FN and FG, XN and XG, joined in the top cell), through
which every path of each loop passes. At commit 45b52c4 the same runs give
62.8 to 72.6 degrees and 15 dB or more for the VBE/R_F loop (least at ff,
-40 C) and 64.8 to 87.5 degrees and 15 dB or more for the dV/Rb loop (least
at ff, 125 C).
