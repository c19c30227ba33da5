* pex: 100 and 200 ohm in series and 600 ohm beside 300 ohm from VDD to the source and body of the
* PMOS, so 500 ohm by hand; VDD__a and VDD__b touch only resistors. VSS has no resistors.
.subckt pex_series in out VDD VSS
X0 out in VDD__c VDD__c sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 out in VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
R0 VDD VDD__a 100
R1 VDD__a VDD__b 200
R2 VDD__b VDD__c 600
R3 VDD__c VDD__b 300
.ends
