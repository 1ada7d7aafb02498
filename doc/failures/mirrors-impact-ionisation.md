# Base-current returns bent VREF above 4.5 V

## Failure

The first cut of qc_mirrors returned the replica base currents through plain
NMOS-to-PMOS mirrors. At tt, 27 C, code 1000, VREF fell from 1.2526 V at
3.0 V to 1.2412 V at 5.5 V (about 47 dB of line rejection against 55 dB), and
the trimmed box TC at 5.5 V was 60.9 ppm/C against 27.7 ppm/C at 3.0 V
(`signoff sim signoff/quellcurve.toml trim --corner tt_027C_3v30`).

## Cause

Two effects added up. The return copies saw VDS of VDD - 1.3 V while their
diodes sat at one VGS, so the stack-B return grew by 10 % at 5.5 V. Cascoding
every mirror device then made it worse (1.2318 V at 5.5 V), because the
cascodes were drawn at w=2 l=2. In the kit's model that bin of
pfet_g5v0d10v5 has an impact-ionisation current equal to its drain current at
a VSD of 3.5 V (w=16 l=2 has 7e-5 of it). The hole current went straight into
RB and B1 and doubled the replica's apparent base current.

## Fix

Every return device is cascoded, with the NMOS cascode gates on the replica
emitters so the copies see the VDS of their diodes. The PMOS cascodes of the
returns and of RB moved to w=4 l=4 (3e-4 of the drain current at 3.5 V).
VREF now moves by 0.25 mV from 3.0 to 5.5 V at tt, 27 C (development deck
line_dbg.sp, not a committed bench).

## Second failure, the source cascodes

The whole sign-off run then showed 47.1 dB of line rejection and a trimmed
box TC of 159 ppm/C at ss, -40 C, 5.5 V (`signoff run`, first whole run).
The source cascodes were w=16 l=2, the same bin. At ss, -40 C its
impact-ionisation current is 4 % of the drain current at a VSD of 2 V and
22 % at 4 V, so the REF cascode, with 0.4 V more VSD than the VB cascode,
delivered 3.4 % more current at 5.5 V. The cascodes are now w=16 l=1, whose
impact-ionisation current is 1e-9 of the drain current at 2 V and 1e-3 at
4 V. At ss, -40 C VREF now moves by 22 uV from 3.0 to 5.5 V (development
deck, not a committed bench).
