* energy: energy per decision at 100 MHz, eight decisions of alternating sign
* the figure is the charge from VDD plus the charge into the EN pin, times VDD. Only current into
* the pin is counted, because the charge that leaves it on the falling edge draws from no supply.
* The EN driver's whole supply is printed beside it as driver_fj and is not part of the figure.

.include $ROOT/benches/fixture.sp

Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)

* the split changes sign at 8.5 ns of every cycle, while EN is low
Vbl bl 0 pulse({vdd} {vdd-0.05} 8.5n 100p 100p 9.9n 20n)
Vblb blb 0 pulse({vdd-0.05} {vdd} 8.5n 100p 100p 9.9n 20n)

* the 0 V source between the driver and the cell's EN pin takes the pin's charge. The other
* benches leave it out: in the offset bench at reltol = 3e-5 it took five times the Newton
* iterations for the same trip point.
Ven en en_pin 0
Xdut bl blb en_pin out outb vdd vss sense_amp

.control
tran 5p 91n
let vsupply = v(vdd)[0]
let into_pin = i(ven) * (i(ven) gt 0)
* eight whole cycles between rising edges of clk; the first cycle settles the latch
meas tran charge_vdd integ i(vdd) from=11n to=91n
meas tran charge_pin integ into_pin from=11n to=91n
meas tran charge_driver integ i(vdden) from=11n to=91n
let energy_fj = (-charge_vdd + charge_pin) * vsupply / 8 * 1e15
let pin_fj = charge_pin * vsupply / 8 * 1e15
let driver_fj = -charge_driver * vsupply / 8 * 1e15
print energy_fj pin_fj driver_fj
.endc

.end
