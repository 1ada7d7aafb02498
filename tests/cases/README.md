# Test cases

Inputs that the tests read, written by hand for them.

| File | What it holds |
|---|---|
| garbled.data | ngspice wrdata record with a value that is not a number |
| short_row.data | wrdata record of one vector with an odd column count |
| gmid_table.csv | gm/ID table of two lengths, with a peak of gm/ID at l=2 |
| gmid_bad_header.csv | gm/ID table with a wrong header |
| gmid_garbled.csv | gm/ID table with a field that is not a number |
