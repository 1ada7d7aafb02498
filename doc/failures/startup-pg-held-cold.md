# Core slow to restart after PG was held at 0 V, ff, -40 C

## Failure

In the `startup_pg` bench at ff, -40 C, 5.5 V with PG held at 0 V until
30 us, VREF was 0.61 V at 300 us and still falling slowly, so the settling
figure was 228 us against 100 us (`signoff sim signoff/quellcurve.toml
startup_pg --corner ff_125C_5v50`, with the keep-alive pull-ups in place).

## Cause

Forcing PG to 0 V drives every source hard, and VB rises to 4.4 V. After
release the op-amp works as it should: it sees VB 13 mV above A1 while the
two stacks discharge through their own PNPs, and it holds PG at VDD. The
start-up injection of about 3 uA can't overcome the op-amp's second stage,
and the stack nodes discharge at a rate that falls with their current.

## Status

Open. The row `startup_pg_held` stays in signoff/pending with its figure.
Two fixes are being weighed: an injection that also pulls the B side of the
core down (which needs a port on qc_startup), or a pull-up of the op-amp
output stage limited by a current source, so that the injection can always
win.
