# Test cases

Inputs that the tests read, written by hand for them.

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
