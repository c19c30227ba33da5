* fixture: supplies, EN driver and output loads of every bench and of parma.estimates
* each bench drives clk and the bitlines and places xdut

Vdd vdd 0 {vdd}
Vss vss 0 0

* EN comes through two inverters, as from the array's timing chain. They have a supply of their
* own, because their own switching belongs to the timing chain and not to the cell.
Vdden vdden 0 {vdd}
Xdrv1_n enb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdrv1_p enb clk vdden vdden sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xdrv2_n en enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdrv2_p en enb vdden vdden sky130_fd_pr__pfet_01v8 w=2 l=0.15

Cout out 0 10f
Coutb outb 0 10f
