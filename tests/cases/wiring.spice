* wiring: capacitors of the latch nets in both orders, a capacitor from qa to itself and a value
* with a unit; by hand qa carries 5.23 fF, qb 6.2 fF and s 0.638 fF
.subckt sense_amp BL BLB EN OUT OUTB VDD VSS
X0 qa qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 qa qb 1e-15
Cw1 qb qa 2e-16
Cw2 qa VSS 4e-15
Cw3 s qa 3e-17
Cw4 qb VDD 5e-15
Cw5 qa qa 7e-15
Cw6 s VSS 0.6f
Cw7 BL s 8e-18
.ends
