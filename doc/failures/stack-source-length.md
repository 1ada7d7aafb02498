# Stack-A source of another length moved 2dVBE toward its limit

## Failure

After the R0 and output-branch sources became series pairs of w=32 l=18 to
reduce the trimmed-TC spread, the stack sources were pairs of w=16 l=9 at the
same W/L. The compensated core's 2dVBE error at tt rose from 1.237 % to
1.411 % against the 1.5 % row (`make corners` at commit 3af1b23, doc/corners.md,
row dvbe_error).

## Cause

The two geometries meet the same W/L in different bins of the kit's model, so
the l=9 pairs carry about 0.8 % more current than the l=18 pairs. The upper
level's ratio is set by the A1 source against the R0 source (VB), so the
difference entered V(A1) - V(B1) as VT ln 1.008, about 0.2 mV.

## Fix

The A1 source is the same series pair of w=32 l=18 as the R0 source. A0 and
B0 keep the w=16 l=9 pairs, which match each other and set the lower level.
`signoff sim signoff/quellcurve.toml dvbe --corner tt_027C_3v30` gives
1.239 %, and loop_core's phase margin stays above 51 degrees at its worst
cases (ss at -40 C with low passives 51.4, ff at -40 C 52.0 and at 125 C 52.4,
ss at -40 C 62.3, sf at -40 C 58.1 degrees, `signoff sim
corners/quellcurve_corners.toml loop_core`).
