# dV/Rb loop of the correction starts from a dead zone

## Failure

At ss, -40 C, 3.0 V, VREF from a 20 us supply ramp stands 3.9 mV below its
final 1.2402 V from 30 to 90 us, then rises onto it and settles within
0.1 mV only after about 140 us. The startup row, which asks for 1 % (12 mV),
reads 42.6 us and is met, but the datasheet's line-step bench, which needs
VREF flat to 0.1 mV before its first edge at 150 us, failed there with
0.25 mV of movement from 130 to 150 us (`make datasheet` at commit 412b59d,
bench line_step at ss_n40C_3v00). A scratch deck that ramps the supply as
bench/startup.sp does and records the nodes of qc_curvature (`signoff sim`
of a scratch configuration including signoff/quellcurve.toml, corner
ss_n40C_3v00, circuit of commit e9293eb) showed the cause.

## Cause

The first-stage output o2 of the dV/Rb loop starts at 0 V, and the second
stage xn2o conducts only once o2 reaches its VGS, about 0.93 V cold. Until
then no current flows in Rb, so CX equals CE and the pair sees only dV, about
2.3 mV at -40 C, which charges the 3 pF of xc2 with about 25 nA. o2 took
from 30 to 90 us to cross the second stage's threshold, and the loop, whose
crossover is 8 kHz cold, then settled slowly. Hot, dV is about 40 mV and the
loop starts at once.

## Attempt

xc2 returned to VDD instead of VSS, so that the ramp pulls o2 up and the
second stage starts on. VREF then overshot to 2.14 V at 30 us with the full
bus current in REF, and settled within 0.1 mV at about 100 us (same scratch
run). The overshoot is worse than the dead zone, and xc2 stays on VSS.

## Status

Open. A project row, startup_fine, holds the settling of VREF to 0.05 %
(0.62 mV) within 100 us at every corner, cold and hot, and is listed in
signoff/pending while missed. The line-step bench's edges moved from 150 and
300 us to 250 and 400 us, so that it measures the step and not this tail.
The remedy is a start-up aid for the dV/Rb loop that lifts o2 to the second
stage's threshold until the loop conducts, with no current left in o2 once
it does, because any leakage into o2 is an offset that reaches VREF times
R1/Rb.
