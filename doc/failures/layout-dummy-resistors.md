# Dummy resistor strips not dropped by LVS

## Failure

The dummy strip at each end of the two resistor rows was first drawn with its
heads joined to each other and left floating. Such a strip is not a dummy to
LVS, and would count as an extra res_high_po device against
cells/qc_array.spice.

## Cause

signoff drops a resistor as a dummy only when all three of its terminals
are on one net. The body terminal of a res_high_po strip is the substrate,
VSS, so a strip shorted end to end but floating keeps two nets.

## Fix

Each dummy strip is strapped end to end and tied to the VSS rail, so all
three terminals are on VSS and LVS drops it. The DRC in KLayout and Magic,
LVS and the array_ratio row then passed.
