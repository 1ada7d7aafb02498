# Testbench core started without the start-up

In the first ramp testbench the PG bus capacitance went to VSS and the op-amp stand-in drove whenever stack A sat above the top of R0. The peak injection was then only 0.16 uA at tt 27 C 3.3 V, because PG lagged the supply ramp and the stand-in pulled PG down from the first nanoamperes of leakage. The core started without the start-up, so the run proved nothing about it.

The bus capacitance now goes to the supply, as it does on the PMOS gates, and the stand-in only drives once stack A carries more than about 250 nA, with its drive scaled to its own bias (10 times IBO). Gating on the input voltage (stack B above 0.6 V) was not enough, because picoampere leakage already lifts the cold stacks above it. With the fix the injection peaks at 2.4 to 4.2 uA in every corner before release.
