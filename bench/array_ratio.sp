* array_ratio.sp: R1 over R0 of the drawn core against reference strips

* core, PNPs held off
vss   VSS 0 0
xdut  VSS A0 A1 B0 B1 VB REF S0 S1 S2 S3 S4 RA RB BA BB CF CX CE CR CB qc_array
vpnp  pnp 0 0
ra0   A0  pnp 0.001
ra1   A1  pnp 0.001
rb0   B0  pnp 0.001
rra   RA  pnp 0.001
rrb   RB  pnp 0.001
rba   BA  pnp 0.001
rbb   BB  pnp 0.001
rs0   S0  pnp 0.001
rcf   CF  pnp 0.001
rcx   CX  pnp 0.001
rce   CE  pnp 0.001
rcr   CR  pnp 0.001
rcb   CB  pnp 0.001

* design current through R0 and R1
ir0   0 VB  2.5u
vb1   B1  0 0
ir1   0 REF 2.5u
vs4   S4  0 0

* reference strips as the schematic draws them
ik0   0 k0_0 2.5u
xk0_1 k0_0 k0_1 0 sky130_fd_pr__res_high_po w=1.41 l=45.4
xk0_2 k0_1 k0_2 0 sky130_fd_pr__res_high_po w=1.41 l=45.4
xk0_3 k0_2 k0_3 0 sky130_fd_pr__res_high_po w=1.41 l=45.4
xk0_4 k0_3 0    0 sky130_fd_pr__res_high_po w=1.41 l=45.4
ik1   0 k1_0 2.5u
xk1_1  k1_0  k1_1  0 sky130_fd_pr__res_high_po w=1.41 l=45.4
xk1_2  k1_1  k1_2  0 sky130_fd_pr__res_high_po w=1.41 l=45.4
xk1_3  k1_2  k1_3  0 sky130_fd_pr__res_high_po w=1.41 l=45.4
xk1_4  k1_3  k1_4  0 sky130_fd_pr__res_high_po w=1.41 l=45.4
xk1_5  k1_4  k1_5  0 sky130_fd_pr__res_high_po w=1.41 l=45.4
xk1_6  k1_5  k1_6  0 sky130_fd_pr__res_high_po w=1.41 l=45.4
xk1_7  k1_6  k1_7  0 sky130_fd_pr__res_high_po w=1.41 l=45.4
xk1_8  k1_7  k1_8  0 sky130_fd_pr__res_high_po w=1.41 l=45.4
xk1_9  k1_8  k1_9  0 sky130_fd_pr__res_high_po w=1.41 l=45.4
xk1_10 k1_9  k1_10 0 sky130_fd_pr__res_high_po w=1.41 l=45.4
xk1_11 k1_10 k1_11 0 sky130_fd_pr__res_high_po w=1.41 l=45.4
xk1_12 k1_11 k1_12 0 sky130_fd_pr__res_high_po w=1.41 l=45.4
xk1_13 k1_12 k1_13 0 sky130_fd_pr__res_high_po w=1.41 l=45.4
xk1_14 k1_13 k1_14 0 sky130_fd_pr__res_high_po w=1.41 l=45.4
xk1_a  k1_14 0     0 sky130_fd_pr__res_high_po w=1.41 l=35.48

.control
set num_threads=1
op
let drawn = (v(REF) - v(S4)) / (v(VB) - v(B1))
let reference = v(k1_0) / v(k0_0)
let ratio_error_pct = abs(drawn / reference - 1) * 100
print drawn reference
print ratio_error_pct
.endc
.end
