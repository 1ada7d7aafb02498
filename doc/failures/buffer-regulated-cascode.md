# qc_buffer: output stage with regulated cascodes

## 1. What failed

The two-stage buffer of commit 03ceb98 returned its Miller capacitor from
node x, the gate of the output PMOS, to OUT. At frequencies where the
capacitor ties x to OUT, the output device's VSG follows VDD, and the supply
rejection fell to the figures below. The same capacitor made VREF overshoot
as the supply came up. The table gives the base figures (`signoff sim
signoff/quellcurve.toml BENCH --corner CORNER` at 03ceb98, benches psrr,
startup and dip).

| Corner | 100 kHz (dB) | 1 kHz (dB) | Start-up peak (V) | Dip peak (V) |
| --- | --- | --- | --- | --- |
| tt, 3.3 V | 17.3 | 56.6 | 1.491 (125 C) | 1.578 (-40 C) |
| ss, 3.0 V | 15.6 | 54.8 | 1.576 (125 C) | 1.558 (-40 C) |
| ff, 5.5 V | 19.4 | 57.4 | 1.557 (125 C) | 1.685 (-40 C) |
| sf, 3.0 V | 17.5 | 56.7 | 1.418 (125 C) | 1.351 (-40 C) |

## 2. Causes of the peaks

Start-up. At ss, 125 C the bias node IBB stays below 0.1 V until about 16 us
of the 20 us ramp. Without bias nothing holds x, and the 6 pF capacitor
couples it to OUT, so x sat about 0.14 V above VREF from 8 us on while the
output gates coupled VDD to their sources. The output device therefore
conducted, and VREF followed VDD less about 1.1 V: 0.16 V at 8 us, 0.70 V at
12 us and 1.576 V at 18.2 us (VDD 2.73 V), while REF was still at 0.18 V.
When IBB arrived at 18 us the loop pulled VREF down to 0.93 V at 20 us.

Supply dip. At 1.5 V the loop cannot hold VREF, so it drives x to about 0.3
V and the output device runs at a VSG near 1.2 V in its linear region. As
VDD returns, x must rise faster than VDD, but the 4 uA of the first stage
also has to move the 6 pF Miller capacitor against OUT. x rose only with
VDD, the VSG stayed near 1.2 V, and VREF followed VDD less 0.55 V to 1.578 V
at 183.5 us (tt, -40 C, VDD 2.14 V).

## 3. Attempts

Each attempt below was run as a scratch study on copies of the run folders
of `signoff sim` at 03ceb98 (benches loop_buffer, psrr, startup and dip, and
the block benches in bench/blocks), with only qc_buffer_amp replaced. A
boost loop was measured by Tian's method at the gate of its cascode, with
the main loop opened for AC by 1 MH from FB and 1 F at the pair's gate. None
of the variants was committed.

1. The stage of the plan study: regulated cascodes w=8 l=0.5 on both sides,
   boost devices w=1 l=8 at 1 uA, Cc of 5 pF through 0.74 kOhm into the
   output-side cascode's source, 20 fF of estimated wire load on s1, s2, b1
   and b2. The AC rows looked met (41.8 to 43.1 dB at 100 kHz, 66.1 to 72.4
   dB at 1 kHz, 56 to 73 degrees), though with 1 pF and 10 uA pushed in the
   loop rose back to 3 to 6.7 dB at 10 to 14 MHz. Every start-up run ended
   in an oscillation of 1.2 to 2.2 V peak to peak, and a 10 mV input step on
   the block gave 149 mV. The output-side boost loop had -17 to -26 degrees:
   with Cc on s2 the cascode, as a follower, puts a pole at gm/Cc near 1.5
   MHz, below the boost loop's crossover of 6 to 8 MHz. The loop bench
   cannot show this, because the loop it opens is itself unstable.
2. A larger series resistor (2.1, 4.0, 6.0 and 10 kOhm) left the boost loop
   between -19 and 33 degrees. Cc taken to 8 pF with 7.2 kOhm and the boost
   devices at w=4 l=2 and 2 uA moved the resistor's zero below the boost
   crossover, for 77 degrees into 10 pF but 15 to 40 degrees into 1 pF,
   where the pole pair of x and OUT of a plain cascode loop moves up to
   about 10 MHz. 0.5 pF from x to OUT took the 1 pF cases to 46 to 56
   degrees, and 0.15 pF on b1 took the input side's boost loop from 41 to 77
   degrees.
3. With those values all 72 loop runs of the locked corners were met (78.6
   degrees and 13.0 dB at least), but start-up at -40 C ended in a limit
   cycle of 130 to 320 mV near 1.7 MHz at all four corners. When the pair
   steers fully, the output-side stack loses its current, s2 floats, the
   boost amplifier saturates, and the stage falls back to a plain cascode,
   whose loop has the 3 dB gain margin of the note on indirect compensation
   through a cascode. Sinks of 0.5 uA on s1 and s2 did not stop it. 1.2 pF
   from x to OUT in place of the 0.5 pF did (1.0 pF did not at ss), but it
   cost 11 to 15 dB at 100 kHz (28.4 dB at ss).
4. A series 30 kOhm and 5 pF from x to VDD in place of the capacitor to OUT
   damps the pole pair of x and OUT in the fallback without tying x to OUT.
   Every start-up and dip run of the locked corners then settled, and the
   rejection stayed within 1 dB of attempt 2. Two weaknesses remained: the
   output-side boost loop kept only 16 to 36 degrees into 1 pF, and the
   block bench bench/blocks/buffer_powerup.sp, whose input stands at its
   final value while the bias is already up, still relaxed between 1.14 and
   1.31 V for 64 us at ss, -40 C. The R-C and the 0.5 pF to OUT together,
   which were kept, raise the boost loop to 41 to 46 degrees into 1 pF and
   settle that bench within 20 to 25 us at eight corners, for 34.0 to 36.3
   dB at 100 kHz instead of 41.6 to 42.8 dB.
5. With the R-C of attempt 4 the dip still peaked at 1.52 to 1.57 V cold. At
   1.5 V the output-side cascode collapses into its linear region, s2
   follows x to about 0.3 V and the boost amplifier sends b2 to VDD. As VDD
   returns, x now carries the 8 pF of Cc through the collapsed cascode. An
   NMOS from VDD to x with its gate on b2 lifts x in that state only, since
   in regulation b2 stays below x plus a threshold. Its strength could not
   suit every corner. At w=2 l=1 it held VREF too low in the dip at ss, 125
   C with low resistors (1.349 V after the dip), at w=1 l=1 it was too weak
   at fs, -40 C, 5.5 V (1.437 V), and at w=8 l=1 it started a limit cycle at
   ss, -40 C. The clamp kept (w=4 l=1) connects a PMOS diode of two output
   units' width to x instead, so that the output device's VSG in a dip is
   set by a replica of itself at the first stage's 4 uA, about 40 uA in the
   output, at every corner.

## 4. Fix

The cell of commit b6d7c94 holds regulated cascodes on both sides of the
pair, boost amplifiers at 2 uA, Cc of 8 pF through 7.2 kOhm into s2, the 30
kOhm and 5 pF from x to VDD with 0.5 pF from x to OUT, a hold that keeps x
at VDD until the bias flows, and the dip clamp. It draws 4.9 uA more than
the base (supply bench at tt: 83.4 uA against 78.5 uA). The table gives its
figures at the locked corners (benches psrr, loop_buffer, startup and dip at
b6d7c94, one corner a run, with the margins as the worst over the rows'
loads).

| Corner | 100 kHz (dB) | 1 kHz (dB) | Phase margin (deg) | Gain margin (dB) | Start-up peak (V) | Dip peak (V) |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 3.3 V | 35.3 | 70.8 | 72.0 | 17.6 | 1.240 | 1.267 |
| ss, 3.0 V | 34.0 | 69.0 | 73.7 | 17.1 | 1.241 | 1.267 |
| ff, 5.5 V | 36.3 | 65.2 | 69.7 | 18.3 | 1.240 | 1.270 |
| sf, 3.0 V | 35.3 | 69.5 | 71.7 | 17.5 | 1.240 | 1.240 |

During the ramp x now follows VDD, and the hold keeps it there until the
bias flows, so VREF stays below 75 mV until then (58 mV at ss, 125 C, where
it reached 1.576 V before). The input pair conducts only once the filtered
REF has passed about 0.7 V hot and 0.9 V cold, after which VREF follows it
without overshoot: the highest VREF of every start-up run is its final
value. After a dip the output device's VSG is held to the replica's, and at
the locked corners VREF returns onto its final value from below at -40 C. At
the six crossings of the corners configuration the dip peak is 1.298 V at
most (ss, 125 C, low resistors), the rejection 34.0 dB at 100 kHz and 61.9
dB at 1 kHz at least (ss, -40 C, 5.5 V).

## 5. Status

Fixed. The boost loop's margin falls as the capacitance at b2 grows: 20 fF
of wire is estimated there, and the drawn wire must stay short. The settling
to 0.05 % (startup_fine) moved by 0.1 to 0.2 us at the corners where it is
slow (139.7 against 139.6 us at ss, -40 C, before the correction's start
aid). With the aid merged, startup_fine reads 44.0 to 88.3 us at the locked
corners, cold and hot (`signoff sim signoff/quellcurve.toml startup` at
commit 7b30751). The loop bench cannot see an unstable boost loop, because
the loop that it opens is then unstable itself, but a limit cycle at the end
of a start-up run leaves VREF outside the 0.05 % band of startup_fine, so
that row fails on it.

## 6. Fast return from a supply dip

The dip bench (bench/dip.sp) brings the supply back in 10 us, and dip_peak
holds there. With both edges of the same deck changed to 1 us, on a copy of
the tree at commit e1dadf0 (`signoff sim signoff/quellcurve.toml dip` at
ff_125C_5v50 and ss_n40C_3v00, not committed), VREF peaked at 1.503 V at ff,
125 C, 1.411 V at ss, 125 C and 1.362 V at ss, -40 C, against the row's
1.36 V, and at 1.240 V at ff, -40 C. The peak comes on the return edge. The
suspected cause is that the output-side boost node falls to VSS during a
fast return, which cuts the regulated cascode while the filtered input still
sits low, so the output gate keeps the drive it had at 1.5 V. That reading
was not checked against the node waveforms here.

Not fixed. The dip goes below the 3.0 V supply range, where the
specification sets no limit, and the datasheet's limits of use say that the
row holds for 10 us edges only.
