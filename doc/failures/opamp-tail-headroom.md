# qc_opamp: tail sink short of headroom in the hot corners

The first input pair used w=40 l=10 devices at gm/ID 14. With the input common mode at 1.0 V and 125 C, the tail node settled at 0.170 V in ss at 3.0 V and at 0.154 V in fs at 3.3 V, against a tail VDSAT of 0.124 V. The sink was at the edge of saturation, and the four tail units delivered 3.74 uA (ss) and 3.67 uA (fs) instead of 4 uA, a loss of 6 to 8 percent.

The pair ran at too high a current density, so its VGS left too little room under the 1.0 V common mode.

The pair was changed to w=80 l=5, which keeps the 400 um2 area and the matching. The tail now sits at 0.241 V in ss and 0.223 V in fs at 125 C, at least 99 mV above VDSAT, and the tail current is 3.87 to 3.89 uA.
