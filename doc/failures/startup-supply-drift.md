# Bias loop supply drift

The first bias loop used a plain 1:4 NMOS pair under a 1:1 PMOS mirror. IBO rose from 1.00 uA at 3.0 V to 1.10 uA at 5.5 V (tt 27 C), 10 %. Longer devices (PMOS l=16, NMOS l=4) left it at 9.5 %, so channel-length modulation of the mirrors was not the main cause.

The drain of the wide NMOS followed the supply, up to 4 V, while the diode side stayed at one VGS. A cascode on the wide side, with its gate one VGS above nb from a diode stacked on the narrow side, holds both drains within 1 mV. IBO now moves from 0.971 uA to 1.029 uA between 3.0 V and 5.5 V (6 %) and needs no extra branch.
