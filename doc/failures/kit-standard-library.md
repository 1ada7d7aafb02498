# The block on the kit's standard ngspice library

## Failure

The top cell with its cells, loaded after `.lib libs.tech/ngspice/sky130.lib.spice tt`
with an operating point, stopped with "could not find a valid modelname" at
the op-amp's input pair (nfet_g5v0d10v5 w=112 l=7). signoff simulates on the
kit's combined models, which are continuous in W and L, so every row passed,
but an integrator who simulates the chip on the standard library could not
include the block.

## Cause

The standard library's g5v0d10v5 cards are binned. Read from the kit's tt,
ss, ff, sf and fs cards of nfet_g5v0d10v5 and pfet_g5v0d10v5, the bins end at
100 um of width and 100 um of length. The two input devices, at 112 um,
were the only devices of the block beyond a bin. The buffer's pair
(w=64 nf=2), the dV/Rb pair (w=40) and the matched sources (w=32) loaded.
ngspice picks the bin by the whole width, so nf does not help: the pair
failed at nf=8 as well (scratch deck, one device at tt).

## Fix

The input pair is seven parallel units of w=16 l=7 a side, 112 um in all.
The core loop kept its margins (60.7 degrees and 12.3 dB at ff, 5.5 V, from
`signoff sim signoff/quellcurve.toml loop_core --corner ff_125C_5v50`), and
the op-amp's offset record moved from 0.486 to 0.493 mV sigma (`signoff sim
mc/quellcurve_mc.toml opamp_offset --corner tt_027C_3v30`, 200 samples).

The other wide devices load as they are, but are drawn as fingers of at
most 20 um (the matched sources w=32 nf=2, the dV/Rb pair w=40 nf=2, the
buffer's pair nf=4), which also suits the layout. Fingers keep one mismatch
draw a device. Parallel units of w=20 in the dV/Rb pair took its offset
record from 0.430 to 0.528 mV sigma at the same seed (0.453 against 0.500 mV
over five seeds, doc/failures/curvature-offset.md), so they were not kept.

The bench kit_library loads the hand-written cells on the standard library
and the signoff netlist on the combined models, and prints both VREF at
27 C and 3.3 V. At tt the standard library gives 1.2404 V against 1.2396 V
(`signoff sim signoff/quellcurve.toml kit_library --corner tt_027C_3v30`),
the difference between the binned and the continuous cards. Row
kit_library_vref holds the first to the VREF row's window.

The extracted qc_array does not load as cleanly: its fixed-width resistors
(res_high_po_1p41) are behavioural in the standard library, and ngspice
reports "out of range for ^" on their squared voltage terms during the first
Newton steps of the operating point, then converges through gmin stepping
to 1.2396 V (scratch run of the bench's deck with the extracted netlist).
The bench therefore loads the schematics, which is what an integrator gets.
