* wiring: every unit letter of a capacitor value, each on its own pair of nets; by hand qa carries
* 2 + 1.5 + 3 = 6.5 fF, qb 2 + 4 + 1 = 7 fF and s 3 + 0.25 + 1 + 0.5 = 4.75 fF
.subckt sense_amp BL BLB EN OUT OUTB VDD VSS
X0 qa qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 qa qb 2e-9u
Cw1 qa VSS 1.5e-3p
Cw2 qb VSS 4e-6N
Cw3 s qa 3e-12m
Cw4 s VSS 0.25f
Cw5 qb s 1e-9uF
Cw6 s VDD 0.5e-9U
.ends
