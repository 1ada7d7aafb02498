# Model error from the correction table and an ideal bias

## Failure

The first model of the corrected circuit gave a largest error of 0.241 mV
against the whole circuit at tt, 3.3 V and code 1000, against 0.039 mV
before the correction (`signoff sim signoff/quellcurve.toml model --corner
tt_027C_3v30`, working state before commit 3646ef2). The error ran from
+0.12 mV cold to -0.24 mV at 125 C, with a ripple of about 0.04 mV between
the 15 C points of the tables.

## Cause

Two parts were found. The correction current times R0 was first a table of
12 points, 15 C apart, read linearly between them as the resistor tables
are. The current is convex in temperature, so the table ran high between
its points, by up to 9 uV across R0 and about 40 uV at VREF.

The core run fed qc_curvature an ideal 1 uA, where the whole circuit feeds
it from the bias cell. The dV loop's systematic offset follows its tail
current, so V(CX) - V(S0) read +0.585 to -0.084 mV from -40 to 125 C in the
core run against +0.520 to +0.060 mV in the whole circuit (an operating
point sweep of the same deck with the inner nodes saved). Through R1/Rb that
moved V(REF) by -0.08 to +0.18 mV.

## Fix

The correction current times R0 is fitted as VT times a cubic in T - T0,
which leaves 3.4 uV. The core run holds qc_startup, whose IBC output feeds
qc_curvature through a probe, and the op-amp and buffer runs take that
current as their bias, since all three outputs are copies of one unit. In
`make model` at commit bb5b4ab (`signoff sim signoff/quellcurve.toml model
--corner tt_027C_3v30,ss_n40C_3v00,ff_125C_5v50,sf_n40C_3v00`) the largest
error is 0.054 mV at tt, most of it the output VBE fit's residual, and 0.051
to 0.056 mV at the other locked corners.
