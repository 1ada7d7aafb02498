# Stack-B base-current return above its mismatch budget

## Failure

The return bench of `make mc` (`signoff sim mc/quellcurve_mc.toml
return_ratio --corner tt_027C_3v30 -j 4` at commit fb08dd2, 200 samples)
misses row mc_return_b1. The B1 return has a sigma of 0.364 % of I at 27 C
against 0.25 %, the architecture's limit for replica and mirror errors. It is
0.714 % at -40 C and 0.162 % at 125 C. The stack-A returns meet the row, with
0.163 % at A1 and 0.179 % at S0.

## Cause

B1 takes 8 copies of the QRB base current, 26.9 nA at 27 C, which makes it the
largest return (8.6 % of I). The sink pair xnb_d and xnb_m (w=2 l=20) and the
PMOS diode xpb_d run deep in weak inversion at that current, where the
relative current error is the threshold mismatch over n VT. The 8 copies
average only their own mismatch, not that of the diode or the sink pair.

Scratch variants of qc_mirrors, run in the same bench with the same seeds,
separated the two halves. Four times the gate area (w=8 l=20) of the sink pair alone gave
0.288 %, of the PMOS diode and its nine copies alone 0.313 %, and of both
0.225 %.

## Attempt

xnb_d, xnb_m, xpb_d, xpb_b1 to xpb_b8 and xpb_rb were drawn at w=8 l=20
(commit a40f849). The return bench then gave 0.225 % of I at 27 C for B1
(0.472 % at -40 C, 0.094 % at 125 C), with A1 and S0 at 0.163 % and 0.179 %
(`signoff sim mc/quellcurve_mc.toml return_ratio --corner tt_027C_3v30 -j 8`,
200 samples). CI on that commit failed two locked and project rows at ss,
-40 C: startup took 112.8 us and startup_pg_held 117.4 us against 100 us
(47.0 and 51.3 us before). In the startup record VREF stood at 1.2407 V,
13 mV above its final 1.2275 V, from 30 us to about 115 us. At -40 C the
stack-B return carries about 20 nA, and with four times the gate capacitance
on its diode and copies it takes four times as long to settle, while QB1's
base current is not yet returned. The change was reverted (commit 9d52b60).

## Status

Fixed by the replica repair. QRB now runs at the full I in 16 units from a
copy of the R0 source's pair, and its base current is returned 1:1 at B1 and
at RB, so the eight-copy return is gone and the sink pair and PMOS diode run
at eight times the current. The return bench then gave 0.179 % of I at 27 C
for B1, 0.171 % at A1 and 0.167 % at S0 (`signoff sim mc/quellcurve_mc.toml
return_ratio --corner tt_027C_3v30`, 200 samples, circuit of commit
45b52c4), and startup at ss, -40 C stayed at 42.6 us or less.
