* sim check: one inverter of the kit with its input high
Vdd vdd 0 {vdd}
Xn out vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp out vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

.control
op
let out_mv = v(out) * 1000
print out_mv
.endc

.end
