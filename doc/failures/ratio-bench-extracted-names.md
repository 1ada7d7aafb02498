# Base-current ratio bench unmeasured on the extracted core

## Failure

Once qc_array took its layout in signoff/quellcurve.toml, the
base_current_ratio row reported that its figure was not measured at
sf_n40C_3v00.

## Cause

bench/ratio.sp read the body currents of the first R0 and R1 units by device
name (@r.xdut.xarray.xr0_1.rbody[i]). The extracted netlist renumbers its
devices, so those names no longer exist.

## Fix

The layout labels the joins after the first unit of R0 and of R1 (r0_1 and
r1_1), and the bench takes the ratio of the voltages across those two
units, which are the same strip. `signoff sim signoff/quellcurve.toml ratio
--corner sf_n40C_3v00` gives 0.0054 % on the extracted core, as the old bench
gave on the schematic.
