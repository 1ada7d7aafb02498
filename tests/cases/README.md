# Test cases

Inputs that the tests read, written by hand for them or kept from a bench run.

| File | What it holds |
|---|---|
| garbled.data | ngspice wrdata record with a value that is not a number |
| short_row.data | wrdata record of one vector with an odd column count |
| gmid_table.csv | gm/ID table of two lengths, with a peak of gm/ID at l=2 |
| gmid_bad_header.csv | gm/ID table with a wrong header |
| gmid_garbled.csv | gm/ID table with a field that is not a number |
| operating_wanted.data | operating-point record of a core in the wanted state, ff, 125 C |
| operating_dead.data | operating-point record of a core with every source off, 2dVBE near 17 mV |
| operating_garbled.data | operating-point record with a value that is not a number |
| startup_dead.data | VREF record of a core that dies after the ramp and settles near 0.61 V |
| line_wanted.data | line bench record (VREF, V(A1) - V(B1) and temperature against the supply) of a core in the wanted state, tt, 27 C, with the buffer gain of 16/15, kept from `signoff sim signoff/quellcurve.toml line --corner tt_027C_3v30` |
