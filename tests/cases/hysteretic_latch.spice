* hysteretic_latch: a behavioural stand-in for sense_amp with a known trip point and memory
* OUT goes high while EN is high and BL - BLB exceeds 20.1 mV less 6 mV times m. m follows the
* decision while EN is high (towards +1 for OUT, -1 for OUTB, reaching 0.92 in 2.5 ns) and holds
* it while EN is low. m is 0 at the operating point of every transient, so in the offset bench the
* first EN cycle decides at 20.1 mV and the second at 20.1 mV -/+ 5.5 mV after a high/low first
* decision. Stepping up by 0.25 mV, OUT is first high at 20.5 mV; stepping down, first low at
* 19.75 mV. The coarse step at 32 mV leaves the fine steps at 24.25 mV and 16.25 mV high, so the
* fine ramp starts again lower twice.
.subckt sense_amp BL BLB EN OUT OUTB VDD VSS
Bdecide d VSS V = 0.5 * (1 + tanh((V(BL) - V(BLB) - 20.1m + 6m * V(m)) / 20u))
Bout OUT VSS V = V(VDD) * V(d) * 0.5 * (1 + tanh((V(EN) - V(VDD) / 2) / 20m))
Boutb OUTB VSS V = V(VDD) * (1 - V(d)) * 0.5 * (1 + tanh((V(EN) - V(VDD) / 2) / 20m))
Bmemory VSS m I = 1m * 0.5 * (1 + tanh((V(EN) - V(VDD) / 2) / 20m)) * (2 * V(d) - 1 - V(m))
Cmemory m VSS 1p
Rmemory m VSS 1T
Rd d VSS 1G
.ends sense_amp
