* pex: a star on VSS of 100 ohm from the port to VSS__m, 200 ohm on to the source of X0 and 400 ohm
* on to the source of X1. By hand the delta is 350 ohm from VSS to VSS__p, 700 ohm from VSS to VSS__q
* and 1400 ohm from VSS__p to VSS__q. The two PMOS sources reach VDD through 100 and 200 ohm of their
* own, so no resistor may join them.
.subckt pex_star a b out VDD VSS
X0 out a VSS__p VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 out b VSS__q VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 out a VDD__x VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 out b VDD__y VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
R0 VSS VSS__m 100
R1 VSS__m VSS__p 200
R2 VSS__q VSS__m 400
R3 VDD VDD__x 100
R4 VDD__y VDD 200
.ends
