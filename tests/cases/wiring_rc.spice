* hand-written for tests/test_wiring.py: latch nets split into pieces as in an R and C extraction
* by hand qa carries 5.73 fF, qb 6.2 fF and s 0.69 fF; Cw2 and Cw9 join pieces of one net
.subckt sense_amp BL BLB EN OUT OUTB VDD VSS
X0 qa__a_1t0 qb__a_2t0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rw0 qa qa__a_1t0 10
Rw1 qa__a_1t0 qa__a_1n2 20
Rw2 qb qb__a_2t0 10
Rw3 s s__a_3t0 5
Cw0 qa__a_1t0 qb__a_2t0 1e-15
Cw1 qb qa__a_1n2 2e-16
Cw2 qa__a_1t0 qa__a_1n2 7e-15
Cw3 qa VSS__label6xt1 4e-15
Cw4 s__a_3t0 qa__a_1n2 3e-17
Cw5 s2__x qa 5e-16
Cw6 sx s__a_3t0 6e-17
Cw7 sx s2__x 8e-18
Cw8 QB__A_2N1 VDD 5e-15
Cw9 s S__A_3T0 9e-15
Cw10 s VSS 0.6f
.ends
