* delay: enable to output at a 50 mV bitline split, both signs
* BL above BLB in the first cycle (OUT rises), BLB above BL in the second (OUTB rises)

Vdd vdd 0 {vdd}
Vss vss 0 0
Vdden vdden 0 {vdd}

* EN comes through two inverters, as from the array's timing chain
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
Xdrv1_n enb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdrv1_p enb clk vdden vdden sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xdrv2_n en enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdrv2_p en enb vdden vdden sky130_fd_pr__pfet_01v8 w=2 l=0.15

* bitlines change while EN is low
Vbl bl 0 pwl(0 {vdd} 8n {vdd} 8.1n {vdd-0.05})
Vblb blb 0 pwl(0 {vdd-0.05} 8n {vdd-0.05} 8.1n {vdd})

Xdut bl blb en out outb vdd vss sense_amp
Cout out 0 10f
Coutb outb 0 10f

.control
tran 2p 16n
let half = v(vdd)[0] / 2
meas tran delay_pos trig v(en) val=$&half rise=1 targ v(out) val=$&half rise=1
meas tran delay_neg trig v(en) val=$&half rise=2 targ v(outb) val=$&half rise=1
let delay_pos_ps = delay_pos * 1e12
let delay_neg_ps = delay_neg * 1e12
print delay_pos_ps delay_neg_ps
.endc

.end
