* sim check: a figure line whose number is garbled
Vdd vdd 0 {vdd}
Xn out vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp out vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

.control
op
echo "out_mv = 0.0.1e-3"
.endc

.end
