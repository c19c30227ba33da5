* pex: delay of the inverter into 20 fF, both edges
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 pulse(0 {vdd} 100p 20p 20p 1n 2n)
Xdut in out vdd vss pex_inverter
Cload out 0 20f
.option reltol=1e-4

.control
tran 0.2p 2.2n
let half = v(vdd)[0] / 2
meas tran fall trig v(in) val=$&half rise=1 targ v(out) val=$&half fall=1
meas tran rise trig v(in) val=$&half fall=1 targ v(out) val=$&half rise=1
let fall_ps = fall * 1e12
let rise_ps = rise * 1e12
print fall_ps rise_ps
.endc

.end
