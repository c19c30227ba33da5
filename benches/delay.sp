* delay: enable to output at a 50 mV bitline split, both signs, after idle and back to back
* the first transient starts with BL above BLB (OUT rises), the second with BLB above BL (OUTB
* rises), and each turns the split over for its second cycle. delay_pos_ps and delay_neg_ps are
* each printed twice, the read after idle first. The edge of EN is printed as well.

.include $ROOT/benches/fixture.sp

Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)

* bitlines change while EN is low
Vbl bl 0 pwl(0 {vdd} 8n {vdd} 8.1n {vdd-0.05})
Vblb blb 0 pwl(0 {vdd-0.05} 8n {vdd-0.05} 8.1n {vdd})

Xdut bl blb en out outb vdd vss sense_amp

.control
tran 2p 16n
let high = v(vdd)[0]
let low = high - 0.05
let half = high / 2
set high = "$&high"
set low = "$&low"
set half = "$&half"
meas tran delay_pos trig v(en) val=$half rise=1 targ v(out) val=$half rise=1
meas tran delay_neg trig v(en) val=$half rise=2 targ v(outb) val=$half rise=1
let pos_idle = delay_pos * 1e12
let neg_b2b = delay_neg * 1e12
set pos_idle = "$&pos_idle"
set neg_b2b = "$&neg_b2b"

* the edge that the driver gives EN, 10% to 90%
let bottom = high * 0.1
let top = high * 0.9
meas tran en_rise trig v(en) val=$&bottom rise=1 targ v(en) val=$&top rise=1
meas tran en_fall trig v(en) val=$&top fall=1 targ v(en) val=$&bottom fall=1
let en_rise_ps = en_rise * 1e12
let en_fall_ps = en_fall * 1e12
print en_rise_ps en_fall_ps
destroy all

alter @vbl[pwl] = [ 0 $low 8n $low 8.1n $high ]
alter @vblb[pwl] = [ 0 $high 8n $high 8.1n $low ]
tran 2p 16n
meas tran delay_neg trig v(en) val=$half rise=1 targ v(outb) val=$half rise=1
meas tran delay_pos trig v(en) val=$half rise=2 targ v(out) val=$half rise=1
let pos_b2b = delay_pos * 1e12
let neg_idle = delay_neg * 1e12
set pos_b2b = "$&pos_b2b"
set neg_idle = "$&neg_idle"

echo "delay_pos_ps = $pos_idle"
echo "delay_pos_ps = $pos_b2b"
echo "delay_neg_ps = $neg_idle"
echo "delay_neg_ps = $neg_b2b"
.endc

.end
