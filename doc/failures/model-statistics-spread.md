# Model statistics narrower than the transistor samples

## Failure

The first model run of `make mc` (`python scripts/mc.py --model`, 10,000
parts, seed 1) gave a trimmed box TC of 4.29 ppm/C sigma at the worse of 3.0
and 5.5 V, against 5.35 ppm/C over the 30 transistor samples, and a VREF
sigma before trim of 3.26 mV, against 3.60 mV over the 200 transistor
samples of the vref_op bench. Its yield against 35 ppm/C was 89.1 %, against
80 % of the transistor samples.

## Cause

Two parts were found. The model moved only the PTAT term with a drawn gain
error or op-amp offset, while in the core both also move the output current
and so the output VBE, by VT ln of the current ratio. An op-amp offset Vos
adds Vos / (2 ln 8), 0.24 Vos, at VREF this way, a constant that the trim
turns into a tilt, so the largest term was about 5 % short.

The second part is in the draws. They hold only what the four block benches
measure, and the benches leave out the base-current replicas and returns
(the source ratio bench holds every return off and the array bench every
replica idle), the start-up and the bias currents of the amplifiers. The
array term takes the stack PNPs at ideal currents, so the output-current
change that their 2 dVBE error causes is missing too.

## Fix

model/quellcurve.va adds VT ln((1 + gain error) (1 + Vos / 2 dVBE)) to the
output VBE of a part. The typical part is unchanged (`make model`, largest
error 0.039 mV before and after). At commit 8fbe51d the model gives 4.43
against 5.35 ppm/C after trim and 3.40 against 3.60 mV before, both within
two standard errors of the transistor figures but both low. The quadrature
difference before trim, about 1.2 mV at VREF, is the size of the source
still missing if the difference is real.

The second part is answered in part by the return bench
(bench/mc/return_ratio.sp), which holds qc_mirrors at the core's voltages and
feeds the replica base currents of the whole circuit into BA and BB. Its
errors at A1 and B1 add (A1 - B1) / (2 ln 8) to the drawn gain error, and its
error at S0 adds VT times the error over the emitter current of QO to the
array term. The two parts are drawn together, because they share the
stack-A sink. model/quellcurve.va is unchanged.

## Status

Narrowed, not closed. The table below holds the model run of `make mc` at
commit 4c0b3e8 (10,000 parts, seed 1) beside the run at commit 8fbe51d and
the transistor samples, at the worse of 3.0 and 5.5 V after trim.

| Figure | Transistors | Model at 8fbe51d | Model at 4c0b3e8 |
|---|---|---|---|
| Box TC mean | 29.4 ppm/C | 28.3 ppm/C | 28.8 ppm/C |
| Box TC sigma | 5.35 ppm/C | 4.43 ppm/C | 4.79 ppm/C |
| Box TC 99.9th percentile | not resolved by 30 samples | 46.3 ppm/C | 47.9 ppm/C |
| Yield against 35 ppm/C | 24 of 30 | 88.2 % | 86.2 % |
| VREF sigma before trim | 3.60 mV | 3.40 mV | 3.47 mV |

The sigma after trim is now 0.8 standard errors of the transistor figure
below it (1.3 before) and the VREF sigma 0.7 (1.1 before). The quadrature
difference before trim fell from about 1.2 to 0.9 mV. The start-up, the
amplifier bias currents and the replica PNPs' own mismatch are still in no
block bench. The remaining difference cannot be told from sampling noise
with 30 trimmed transistor samples, but it points the same way as before,
so the model's 99.9th percentile and yield may still err on the optimistic
side, and the transistor samples remain the figure of record.

## Status on the corrected circuit

The circuit has since gained the curvature correction and the buffer's gain, and
the model draws the correction's own errors too (the dV loop's offset, the
copy into REF, QF's current and the VBE difference of QO and QF). The table
below holds `make mc` at commit 4c6c6b1 (10,000 parts, seed 1, on the card of
`make model` at the same commit) against its own transistor samples, at the
worse of 3.0 and 5.5 V after trim.

| Figure | Transistors | Model |
|---|---|---|
| Box TC mean | 11.9 ppm/C | 10.7 ppm/C |
| Box TC sigma | 8.96 ppm/C | 7.85 ppm/C |
| Box TC 99.9th percentile | not resolved by 30 samples | 38.3 ppm/C |
| Yield against 35 ppm/C | 30 of 30 | 99.6 % |
| VREF sigma before trim | 3.71 mV | 3.55 mV |

The model is still narrower, by 0.9 standard errors of the transistor sigma
after trim and before it, and a two-sample Kolmogorov-Smirnov test gives
p = 0.62. The quadrature difference before trim is about 1.1 mV. The
start-up, the amplifier bias, the replica PNPs' own mismatch and that of R_F
and Rb are still in no block bench, so the transistor samples remain the
figure of record.
