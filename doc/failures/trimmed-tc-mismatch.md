# Trimmed drift under mismatch misses 35 ppm/C at mean plus three sigma

## Failure

The row tc_trimmed_mismatch holds trim.tc_ppm at tt and 3.3 V over 30
fixed-seed mismatch samples, each trimmed once at 27 C and 3.3 V, to a mean
plus three sigma of 35 ppm/C. The first landing gave 53.1 ppm/C (mean 31.7,
sigma 7.13, 22 of 30 samples at or below 35 ppm/C), run with
`signoff sim signoff/quellcurve.toml trim --corner tt_027C_3v30`.

## Cause

The 27 C trim scales the PTAT term. It removes an error that grows in
proportion to absolute temperature and turns any other error Vo at VREF into
a tilt of Vo (1 - T/T0). The block benches of mc/quellcurve_mc.toml measured
each error at -40, 27 and 125 C in one run a sample (100 samples, tt). The
table below ranks the sources of the first landing by the sigma of the tilt
that the trim leaves, taken as the residual at 125 C minus that at -40 C.

| Source | Sigma at VREF, 27 C | Sigma of the tilt left |
|---|---|---|
| qc_opamp offset (0.72 mV at the input) times R1/R0 of 5.02 | 3.64 mV | 1.59 mV |
| Output-branch source against the R0 source (0.46 %) | 2.64 mV | 1.51 mV |
| qc_buffer offset | 1.39 mV | 0.61 mV |
| Stack sources A0, A1 and B0 against the R0 source | 0.86 mV | 0.49 mV |

The op-amp and buffer offsets barely change with temperature, so nearly all
of each becomes tilt. The output-branch source does not trim out because its
ratio error is set by the Vth mismatch times the source's gm/ID, and gm/ID
falls as the PTAT current rises: the error was 0.60 % sigma at -40 C, 0.46 %
at 27 C and 0.35 % at 125 C, close to 1/T, so its product with the PTAT drop
across R1 is nearly constant at VREF. Within the op-amp, the pair carried
about 0.53 mV and the mirror load 0.46 mV of the input offset, and the
keep-alive pull-ups about 0.18 mV (from runs with each group at four times
its area). The mirror load set most of the offset's temperature slope.

The PNP array is a further source that no block bench of the first landing
held. The kit's PNP mismatch varies XTI, so one unit's VBE change from -40 to
125 C has 0.17 mV sigma, and the stack-A units reach VREF through R1/R0. A
scratch run that flattened the bow with res_generic_nd__hv in R1 moved the
least-TC VREF to about 1.18 V, below the VREF row, so that is no remedy as
it stands.

## Attempts

Every figure below is trim.tc_ppm from
`signoff sim signoff/quellcurve.toml trim --corner tt_027C_3v30` over seeds
1 to 30 at 3.3 V. The changes are cumulative.

| Run | Change | Mean | Sigma | Mean + 3 sigma | Yield at 35 ppm/C |
|---|---|---|---|---|---|
| First landing | | 31.7 | 7.13 | 53.1 | 73 % |
| Attempt 1 | qc_opamp pair w=112 l=7 (twice the area), mirror load w=20 l=20 (four times) | 30.3 | 5.95 | 48.1 | 80 % |
| Attempt 2 | R0 and output-branch sources as two w=32 l=18 in series (four times the area), stack sources as two w=16 l=9, op-amp Miller capacitor 9 pF | 28.9 | 5.05 | 44.0 | 80 % |
| Attempt 3 | qc_buffer pair w=64 l=8 and load w=16 l=12 (four times), buffer Miller capacitor 6 pF | 28.3 | 4.83 | 42.8 | 87 % |
| Final | upper stack-A source as the R0 source's pair (doc/failures/stack-source-length.md), on the extracted core | 29.0 | 5.33 | 45.0 | 80 % |

Attempt 1 took the op-amp offset from 0.72 to 0.47 mV sigma and its slope
from 0.93 to 0.50 uV/C sigma (opamp_offset bench, 100 samples). Four times
the pair area instead gave 0.38 mV but cut the core loop's phase margin to
35.9 degrees at ff, 125 C, because the pair's gate capacitance loads A1 and
VB. Twice the area kept 49.5 degrees.

Attempt 2 took the output-branch ratio from 0.46 to 0.25 % sigma. The extra
gate area on PG cut pm_core to 33.2 degrees at ff, -40 C, and the 9 pF
Miller capacitor brought it back to 52.3 degrees. The single stack sources
beside the series pairs gave a systematic 6.5 % error, so they were made
series pairs of the same W/L (two w=16 l=9), which left about 0.8 %. That
error raised the 2dVBE error at tt from 1.24 to 1.41 %, the nominal VREF at
code 1000 by 1.2 mV and the nominal box TC at tt from 23.9 to 24.9 ppm/C.
After the make mc run the upper stack-A source became the same series pair
as the R0 source, which took the 2dVBE error back to 1.24 % at tt.

Attempt 3 took the buffer offset from 1.39 to 0.72 mV sigma. The larger load
cut pm_buffer to 46.4 degrees at ff, -40 C, and the 6 pF Miller capacitor
restored 53.0 degrees. Four times the area of the keep-alive pull-ups (two
w=4 l=20 in series) did not move the op-amp offset measurably and was
dropped, so the start-up keeps the pull-ups as they were.

## Remaining sources

After attempt 3, `make mc` (doc/mismatch.md, 200 samples a block bench)
ranks the tilt that the trim leaves as below.

| Source | Sigma at VREF, 27 C | Sigma of the tilt left |
|---|---|---|
| qc_opamp offset (0.49 mV at the input) times R1/R0 | 2.44 mV | 1.18 mV |
| PNP array and R1/R0 (qc_array with ideal PTAT currents) | 0.93 mV | 0.93 mV |
| Output-branch source against the R0 source (0.25 %) | 1.44 mV | 0.80 mV |
| Stack sources A0, A1 and B0 against the R0 source | 0.88 mV | 0.49 mV |
| qc_buffer offset (0.72 mV) | 0.72 mV | 0.33 mV |

The op-amp offset is still the largest, and more pair area costs the core
loop its margin, because the pair's gates load A1 and VB. The array error
is mostly not PTAT (0.76 mV sigma at -40 C, 0.93 mV at 27 C and 1.42 mV at
125 C), which fits the PNP's XTI mismatch, and no area in the sources or
amplifiers reaches it. The mean of 28.3 ppm/C is set mostly by the bow,
since the nominal box at tt is already 24.9 ppm/C, so three sigma has only
10 ppm/C of room.

The row needs the op-amp offset removed, which is the op-amp chopping that
the specification lists as later work, and a smaller bow, which is a
curvature correction that keeps the least-TC VREF within 1.21 to 1.27 V.
The 15.6 ppm/C bow of the scratch run, with the 3.4 ppm/C that mismatch
added to the mean and the sigma of attempt 3, gives an estimate near
34 ppm/C, which no run has shown. Rotating the output-branch
source among the matched sources (dynamic element matching) would remove
the third entry. All three are changes of the architecture.

## Fourth attempt: curvature correction

The VT ln(T/T0) correction of qc_curvature (dV of QO against QF across Rb,
its current into REF) and the replica repair took the nominal drift after
trim from 24.0 to 3.6 ppm/C at tt and to 6.0 ppm/C or less at every locked
corner, and the buffer's gain of 17/16 put the least-TC VREF back at
1.2393 V. In the CI run at commit e9293eb (`bash .ci/run`, row
tc_trimmed_mismatch, 30 samples at tt, 3.3 V) the 30 parts have a mean of
10.6 ppm/C, a sigma of 8.51 ppm/C and a mean plus three sigma of 36.1 ppm/C,
and all 30 lie within 35 ppm/C. The mismatch records of `make mc` at commit
4c6c6b1 rank the tilt that the trim leaves: op-amp offset 1.37 mV, output
source 0.93, PNP array 0.83, stack sources 0.48, buffer 0.40, returns 0.39
and the dV loop 0.37 mV. With the bow gone, the box of each part is set by
its tilt and by the trim's quantisation (a half step of 4 mV at 27 C tilts
the curve by up to 2.2 mV over the range), so the mean rose from the bow's
3.6 ppm/C to 10.6 ppm/C and the tail follows the op-amp offset.

## Status

Open, listed in signoff/pending with 36.1 ppm/C from the CI run at commit
e9293eb. The 10,000 model parts of `make mc` at commit 4c6c6b1 give 99.6 %
within 35 ppm/C at the worse of 3.0 and 5.5 V, a mean of 10.7, a sigma of
7.85 and a 99.9th percentile of 38.3 ppm/C, on a model whose spread is
narrower than the transistors' by 0.9 standard errors. The remedy is the op-amp
chopping of the next step, which removes the largest entry of the ranking.
