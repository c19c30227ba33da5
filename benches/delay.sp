* delay: enable to output at a 50 mV bitline split, both signs
* BL above BLB in the first cycle (OUT rises), BLB above BL in the second (OUTB rises)

.include $ROOT/benches/fixture.sp

Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)

* bitlines change while EN is low
Vbl bl 0 pwl(0 {vdd} 8n {vdd} 8.1n {vdd-0.05})
Vblb blb 0 pwl(0 {vdd-0.05} 8n {vdd-0.05} 8.1n {vdd})

Xdut bl blb en out outb vdd vss sense_amp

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
