# Start-up settling measured against the run's own final value

## Failure

The `startup`, `startup_pg` and `dip` benches centred their 1 % band on the
mean of the last tenth of each run. A core that never started settled onto
its own dead level just as well. At ff, -40 C, 5.5 V with PG held at 0 V the
`startup_pg` row read 228 us while VREF was 0.61 V and still falling
(`signoff sim signoff/quellcurve.toml startup_pg --corner ff_125C_5v50 --at
temp=-40 --at pg_hold=0`).

## Cause

The reference of the band came from the record under test, so the figure
could only say how fast VREF stopped moving, never where it stopped.

## Fix

Each bench now runs an operating point at the final supply after its
transient, in the same ngspice run, and writes VREF, V(A1) - V(B1) and the
run temperature to `operating.data`. A nodeset on PG steers that operating
point towards the wanted state. The post script then fails the run unless
V(A1) - V(B1) lies within 3 % of 2 VT ln 8 and the transient ends with VREF
between 1.15 and 1.32 V, and it measures the settling against the
operating-point VREF. Run against the landed cells, the case above now fails
with "the record ends at VREF = 0.609102 V, outside 1.15 to 1.32 V".
