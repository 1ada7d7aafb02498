# Model bench stalled at ss on the core run at code 1111

## Failure

`signoff sim signoff/quellcurve.toml model --corner
ss_n40C_3v00,ff_125C_5v50,sf_n40C_3v00` (commit 3646ef2) finished ff and sf
but not ss: the core run's second sweep, at code 1111, ran for more than six
minutes without a point and was stopped. The first sweep, at code 1000, had
taken 35 s.

## Cause

The sweep at code 1111 started from scratch at -40 C. A copy of the deck
run alone at ss printed that dynamic gmin stepping, true gmin stepping and
source stepping all failed, and fell into a transient operating point that
had not ended after five minutes. The same point converged in one operating
point when it was reached from a solved point of code 1000 at -40 C.

## Fix

The bench no longer sweeps code 1111. Code 1000 leaves the 8-step segment
(S4 to S3) open, so the trim step against R0 is taken from it, and code 1111
is reached only from a solved point of code 1000 at 27 C for the supply
slope. In `make model` at commit bb5b4ab (`signoff sim
signoff/quellcurve.toml model --corner
tt_027C_3v30,ss_n40C_3v00,ff_125C_5v50,sf_n40C_3v00`) every corner ran, ss
with a largest error of 0.056 mV.
