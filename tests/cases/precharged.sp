* precharged outputs: OUT and OUTB are low once the precharge has recharged the latch nodes, and the
* decision shows while EN is high
* EN comes from an ideal source, because no charge is counted here
* BL is above BLB in the first cycle and below it in the second; the split changes while EN is low

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 pulse(0 {vdd} 2n 50p 50p 3n 8n)
Vbl bl 0 pwl(0 {vdd} 7n {vdd} 7.1n {vdd-0.05})
Vblb blb 0 pwl(0 {vdd-0.05} 7n {vdd-0.05} 7.1n {vdd})

Xdut bl blb en out outb vdd vss sense_amp
Cout out 0 10f
Coutb outb 0 10f

.control
tran 5p 13.5n
* precharge before the first decision, and again after it; the latch nodes take about 0.9 ns
* to precharge at tt 1.62 V, so the second window opens 1.5 ns after EN falls
meas tran out_precharge1 max v(out) from=0.2n to=1.95n
meas tran outb_precharge1 max v(outb) from=0.2n to=1.95n
meas tran out_precharge2 max v(out) from=6.5n to=9.95n
meas tran outb_precharge2 max v(outb) from=6.5n to=9.95n
* outputs at the end of each evaluation
meas tran out_decision1 find v(out) at=4.9n
meas tran outb_decision1 find v(outb) at=4.9n
meas tran out_decision2 find v(out) at=12.9n
meas tran outb_decision2 find v(outb) at=12.9n
.endc

.end
