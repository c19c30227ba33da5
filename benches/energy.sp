* energy: energy per decision at 100 MHz, eight decisions of alternating sign
* the two EN inverters have their own supply, and its charge is counted with that of VDD,
* because an ideal source on EN would take back on the falling edge what it gave on the rising one

.include $ROOT/benches/fixture.sp

Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)

* the split changes sign at 8.5 ns of every cycle, while EN is low
Vbl bl 0 pulse({vdd} {vdd-0.05} 8.5n 100p 100p 9.9n 20n)
Vblb blb 0 pulse({vdd-0.05} {vdd} 8.5n 100p 100p 9.9n 20n)

Xdut bl blb en out outb vdd vss sense_amp

.control
tran 5p 91n
let vsupply = v(vdd)[0]
* eight whole cycles, each from just before an EN rising edge; the first cycle settles the latch
meas tran charge_vdd integ i(vdd) from=10.5n to=90.5n
meas tran charge_en integ i(vdden) from=10.5n to=90.5n
let energy_fj = -(charge_vdd + charge_en) * vsupply / 8 * 1e15
print energy_fj
.endc

.end
