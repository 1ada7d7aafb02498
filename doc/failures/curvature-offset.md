# dV/Rb loop offset above its budget

## Failure

The offset of the dV/Rb loop reaches V(REF) times R1/Rb (about 1.24), as a
constant that the 27 C trim turns into tilt, and the aim is 0.3 mV sigma at
the input. With a PMOS pair of w=40 l=20 and an NMOS mirror load of w=4
l=20 the record row mc_curvature_offset read 1.18 mV (`signoff sim
mc/quellcurve_mc.toml curvature_offset --corner tt_027C_3v30 --schematic`,
200 samples, circuit of commit cfa1c57).

## Attempts

Every figure is offset_27_mv's sigma from the same command, on working
states between commits cfa1c57 and 45b52c4.

| Attempt | Pair each side | Load each side | Sigma | Nominal offset at -40, 27, 125 C |
|---|---|---|---|---|
| First | w=40 l=20 | w=4 l=20 | 1.18 mV | 0.41, 0.23, 0.04 mV |
| 1 | w=40 l=20 | two w=4 l=20 in series | 0.80 mV | |
| 2 | w=40 l=20 | four w=4 l=20 in series | 0.68 mV | |
| 3 | two w=40 l=20 | two w=4 l=20 in series | 0.59 mV | |
| Kept | two w=40 l=20 | four w=8 l=20 in series, second stage w=1 l=10 | 0.43 mV | 0.56, 0.33, -0.15 mV |

The first nominal offsets are from an operating point of the whole circuit at tt, the kept ones from the same bench without mismatch. From attempts 1 and 3, the pair of 800 um2 a side carries about 0.76 mV and
the two-device load about 0.24 mV, so the kit's 5 V PMOS has about 15 mV um
of threshold mismatch a device, and 0.3 mV from the pair alone would need
about 5,000 um2 a side. The doubled pair already puts about 3 pF on CX and
cost the dV/Rb loop about 18 degrees at ff, 125 C (69.3 to 50.9 degrees with
a 2 pF first-stage capacitor, 64.8 with the 3 pF kept). A second stage of two w=1 l=20 in series,
tried to take the nominal offset to zero, pushed the pair into triode at
125 C (offset -6.7 mV, loop gain below 1) and was dropped.

## Status

Open, three attempts recorded. The row stays missed at 0.43 mV, 0.53 mV
sigma at V(REF), about 0.3 mV of tilt after the trim against the 1.9 mV of
the block records. The remedy is a larger signal rather than more area: a
two-level dV, as the core's stacks are, would halve R1/Rb and the offset's
weight. The VBE/R_F loop's own offset (4.1 mV sigma, rf_offset_27_mv of the
same run) moves dV by only VT/VBE of it, about 0.15 mV at V(REF).

The pair was later split into w=20 l=20 units, four a side in two common-
centroid rows with the same 1,600 um2 a side, so that every device stays
within the kit's library bins. Each unit's threshold draw scales as
1/sqrt(WL), so the expected sigma is that of the two w=40 devices, but the
200 fixed-seed samples draw differently. The table below gives
offset_27_mv's sigma from `signoff sim mc/quellcurve_mc.toml
curvature_offset --corner tt_027C_3v30 --seed S` for seeds 1 to 5, with the
circuit of commit 7510e1a against that of 03ceb98.

| Pair | Seed 1 | 2 | 3 | 4 | 5 | Mean |
|---|---|---|---|---|---|---|
| two w=40 a side | 0.430 | 0.429 | 0.475 | 0.476 | 0.453 | 0.453 mV |
| four w=20 a side | 0.528 | 0.497 | 0.503 | 0.479 | 0.492 | 0.500 mV |

Scratch copies of the bench with only the PMOS or only the NMOS draws left
on gave 0.421 and 0.228 mV for the w=40 pair and 0.435 and 0.227 mV for the
w=20 units at seed 1, about 0.48 and 0.49 mV in quadrature. The w=40 run
reads less than that because its pair and load offsets correlate at -0.23
over those 200 samples. The start aid added later left the figure at
0.528 mV (commit c3b3cd8).

The kit's binned cards end at 100 um of width, so the w=40 devices loaded
on the standard library as they were. The pair is therefore drawn as the
two w=40 devices a side again, each as two fingers of w=20 (nf=2), which
keeps one draw a device and the record at 0.4297 mV (the same bench at
seed 1, after the change). The row stays missed.
