# Dummy resistor strips not dropped by LVS

## Failure

In the first drawing of qc_array, the dummy strip at each end of the two
resistor rows had its heads joined to each other and left floating. LVS
counted them as extra res_high_po devices against cells/qc_array.spice
(`signoff run signoff/qc_array.toml`, check lvs).

## Cause

signoff drops a resistor as a dummy only when all three of its terminals
are on one net. The body terminal of a res_high_po strip is the substrate,
VSS, so a strip shorted end to end but floating keeps two nets.

## Fix

Each dummy strip is strapped end to end and tied to the VSS rail, so all
three terminals are on VSS and LVS drops it. The DRC in KLayout and Magic,
LVS and the array_ratio row then passed.
