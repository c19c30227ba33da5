* pex: an inverter of the kit fed through resistive meshes on both supplies, with a dummy PMOS and
* a capacitor on supply nodes, for the delay of the full and reduced netlists
.subckt pex_inverter in out VDD VSS
X0 out in VDD__s VDD__b sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 VDD__d VDD__d VDD__d VDD__b sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 out in VSS__s VSS__b sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
C0 VDD__d out 0.2f
C1 out VSS 1f
C2 VSS__n1 in 0.1f
R0 VDD VDD__n1 300
R1 VDD__n1 VDD__s 200
R2 VDD VDD__n2 500
R3 VDD__n2 VDD__s 400
R4 VDD__n1 VDD__n2 150
R5 VDD__n2 VDD__b 100
R6 VDD__n1 VDD__d 250
R7 VSS VSS__n1 200
R8 VSS__n1 VSS__n2 150
R9 VSS__n2 VSS__s 100
R10 VSS VSS__n2 400
R11 VSS__n1 VSS__b 80
R12 VSS__b VSS__s 1000
.ends
