* hand-written for tests/test_weights.py: sense_amp as Magic writes it with resistance, terminals on
* pieces <net>__<suffix> of their nets, dummies on rail pieces and decoys whose nets only start alike
.subckt sense_amp BL BLB EN OUT OUTB VDD VSS
X0 VSS__label6xt15 VSS__label6xt12 VSS__label6xt14 VSS__label6xt13 sky130_fd_pr__nfet_01v8 ad=0.7395 pd=5.68 as=0 ps=0 w=2.55 l=0.2
X1 qb__a_n138_2972t1 qa__a_n421_920t10 net_b1__a_n183_2164t0 VSS__label6xt5 sky130_fd_pr__nfet_01v8 ad=0.7395 pd=5.68 as=0.36975 ps=2.84 w=2.55 l=0.2
X2 s__a_n281_2164t3 BL__label0xt0 net_a1 VSS__label6xt11 sky130_fd_pr__nfet_01v8 ad=0.7395 pd=5.68 as=0.36975 ps=2.84 w=2.55 l=0.2
X3 VDD__label5xt21 VDD__label5xt19 VDD__label5xt20 VDD__label5xt8 sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0 ps=0 w=0.84 l=0.15
X4 net_a0 BL__label0xt1 s__a_n281_2164t2 VSS__label6xt10 sky130_fd_pr__nfet_01v8 ad=0.36975 pd=2.84 as=0.7395 ps=5.68 w=2.55 l=0.2
X5 qa__a_n421_920t4 EN__label4xt1 VDD__label5xt14 VDD__label5xt6 sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X6 VDD__label5xt12 qb__a_n138_2972t5 qa__a_n421_920t2 VDD__label5xt2 sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X7 s BLB net_b1 VSS__label6xt11 sky130_fd_pr__nfet_01v8 ad=0.7395 pd=5.68 as=0.36975 ps=2.84 w=2.55 l=0.2
X8 VSS__label6xt7 EN__label4xt2 s__a_n281_2164t1 VSS__label6xt6 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15
X9 qa__a_n421_920t1 qb__a_n138_2972t11 net_a0__a_n183_3060t0 VSS__label6xt5 sky130_fd_pr__nfet_01v8 ad=0.7395 pd=5.68 as=0.36975 ps=2.84 w=2.55 l=0.2
X10 VDD__label5xt11 qa__a_n421_920t7 OUT__label2xt2 VDD__label5xt10 sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.1218 ps=1.13 w=0.84 l=0.15
X11 net_b0 BLB__label1xt0 s__a_n281_2164t4 VSS__label6xt10 sky130_fd_pr__nfet_01v8 ad=0.36975 pd=2.84 as=0.7395 ps=5.68 w=2.55 l=0.2
X12 qb__a_n138_2972t4 qa__a_n421_920t5 VDD__label5xt7 VDD__label5xt6 sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X13 net_a1__a_125_2164t0 qb__a_n138_2972t10 qa__a_n421_920t0 VSS__label6xt2 sky130_fd_pr__nfet_01v8 ad=0.36975 pd=2.84 as=0.7395 ps=5.68 w=2.55 l=0.2
X14 OUTB__label3xt2 qb VSS__label6xt1 VSS__label6xt0 sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X15 qa__a_n421_920t3 qb__a_n138_2972t6 VDD__label5xt13 VDD__label5xt6 sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X16 qb__a_n138_2972t2 qa__a_n421_920t11 net_b0__a_125_3060t0 VSS__label6xt2 sky130_fd_pr__nfet_01v8
+ ad=0.7395 pd=5.68 as=0.36975 ps=2.84 w=2.55 l=0.2
X17 VDD__label5xt3 qa__a_n421_920t6 qb__a_n138_2972t3 VDD__label5xt2 sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X18 VSS VSS__label6xt20 VSS__label6xt21 VSS__label6xt13 sky130_fd_pr__nfet_01v8 ad=0.7395 pd=5.68 as=0 ps=0 w=2.55 l=0.2
X19 VDD__label5xt24 VDD VDD__label5xt23 VDD__label5xt10 sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0 ps=0 w=0.84 l=0.15
X20 qa__a_n421_920t9 qbx__a_7t0 VSS__label6xt3 VSS__label6xt3 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X21 qax__a_1t0 qb__a_n138_2972t9 VDD__label5xt1 VDD__label5xt0 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X22 sx__a_1t0 BL__label0xt2 net_a2 VSS__label6xt4 sky130_fd_pr__nfet_01v8 w=2.55 l=0.2
X23 s__a_n281_2164t5 BLBX__a_1t0 s2__x VSS__label6xt4 sky130_fd_pr__nfet_01v8 w=2.55 l=0.2
Rw0 qa qa__a_n421_920t0 41.2
Rw1 qa__a_n421_920t0 qa__a_n421_920t1 12.5
Rw2 qa__a_n421_920t0 qa__a_n421_920t10 18.3
Rw3 qa__a_n421_920t10 qa__a_n421_920t11 7.9
Rw4 qb qb__a_n138_2972t10 39.6
Rw5 qb__a_n138_2972t10 qb__a_n138_2972t11 11.8
Rw6 qb__a_n138_2972t10 qb__a_n138_2972t5 64.0
Rw7 qb__a_n138_2972t5 qb__a_n138_2972t6 9.1
Rw8 BL BL__label0xt0 152.0
Rw9 BL__label0xt0 BL__label0xt1 34.0
Rw10 BLB BLB__label1xt0 150.7
Rw11 s s__a_n281_2164t3 5.2
Cw0 qa__a_n421_920t0 qb__a_n138_2972t10 2.9e-15
Cw1 BL__label0xt0 s__a_n281_2164t3 9.5e-16
.ends
