* sense_amp as Magic writes it: instances numbered in no order of the design, matched
* devices drawn in both orientations, dummies with every terminal on a rail
.subckt sense_amp BL BLB EN OUT OUTB VDD VSS
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7395 pd=5.68 as=0 ps=0 w=2.55 l=0.2
X1 qb qa net_b1 VSS sky130_fd_pr__nfet_01v8 ad=0.7395 pd=5.68 as=0.36975 ps=2.84 w=2.55 l=0.2
X2 s BL net_a1 VSS sky130_fd_pr__nfet_01v8 ad=0.7395 pd=5.68 as=0.36975 ps=2.84 w=2.55 l=0.2
X3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0 ps=0 w=0.84 l=0.15
X4 net_a0 BL s VSS sky130_fd_pr__nfet_01v8 ad=0.36975 pd=2.84 as=0.7395 ps=5.68 w=2.55 l=0.2
X5 qa EN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X6 VDD qb qa VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X7 s BLB net_b1 VSS sky130_fd_pr__nfet_01v8 ad=0.7395 pd=5.68 as=0.36975 ps=2.84 w=2.55 l=0.2
X8 VSS EN s VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15
X9 qa qb net_a0 VSS sky130_fd_pr__nfet_01v8 ad=0.7395 pd=5.68 as=0.36975 ps=2.84 w=2.55 l=0.2
X10 VDD qa OUT VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.1218 ps=1.13 w=0.84 l=0.15
X11 net_b0 BLB s VSS sky130_fd_pr__nfet_01v8 ad=0.36975 pd=2.84 as=0.7395 ps=5.68 w=2.55 l=0.2
X12 qb qa VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X13 net_a1 qb qa VSS sky130_fd_pr__nfet_01v8 ad=0.36975 pd=2.84 as=0.7395 ps=5.68 w=2.55 l=0.2
X14 OUTB qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X15 qa qb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X16 qb qa net_b0 VSS sky130_fd_pr__nfet_01v8
+ ad=0.7395 pd=5.68 as=0.36975 ps=2.84 w=2.55 l=0.2
X17 VDD qa qb VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7395 pd=5.68 as=0 ps=0 w=2.55 l=0.2
X19 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0 ps=0 w=0.84 l=0.15
Cw0 qa qb 2.9e-15
Cw1 BL s 9.5e-16
.ends
