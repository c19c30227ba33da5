* pex: a loop of 100, 200 and 300 ohm on VDD with the dummy X0 on VDD__a and a capacitor on VDD__e,
* which take 100 || 500 = 83.333 ohm and 300 || 300 = 150 ohm to VDD by hand. X1 has only its body on
* VDD (VDD__w, 50 ohm past VDD__e) and X2 its source (VDD__v, 100 ohm past VDD__e). Both conduct, so
* the star of 150, 50 and 100 ohm at VDD__e becomes 275 ohm from VDD to VDD__w, 550 ohm from VDD to
* VDD__v and 183.333 ohm from VDD__w to VDD__v.
.subckt pex_attached in out bl VDD VSS
X0 VDD__a VDD__a VDD__a VDD__a sky130_fd_pr__pfet_01v8 w=1 l=0.15
Rs0 out out__t0 10
X1 out in bl VDD__w sky130_fd_pr__pfet_01v8 w=1 l=0.15
R0 VDD VDD__a 100
C0 VDD__e out 1f
R1 VDD VDD__e 300
X2 out__t1 in VDD__v VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
R2 VDD__a VDD__e 200
Cs0 out VSS 2.8f
R3 VDD__e VDD__w 50
X3 out__t0 in VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
R4 VDD__v VDD__e 100
Rs1 out__t0 out__t1 0.02k
C1 bl VSS 3e-15
.ends
