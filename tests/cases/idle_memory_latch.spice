* idle_memory_latch: a behavioural stand-in for sense_amp whose trip point falls after an EN cycle
* OUT goes high while EN is high and BL - BLB exceeds 20.1 mV less 11 mV times p. q charges
* towards 1 while EN is high (1 ns time constant, 0.918 after the 2.5 ns of a cycle), and p
* follows q while EN is low (to 0.993 of it in 5 ns). Both are 0 at the operating point, so the
* trip point is 20.1 mV in a read after idle and 20.1 - 11 * 0.918 * 0.993 = 10.07 mV in a read
* 5 ns after another. s stands for the common source that the bench reads.
.subckt sense_amp BL BLB EN OUT OUTB VDD VSS
Bdecide d VSS V = 0.5 * (1 + tanh((V(BL) - V(BLB) - 20.1m + 11m * V(p)) / 2u))
Bout OUT VSS V = V(VDD) * V(d) * 0.5 * (1 + tanh((V(EN) - V(VDD) / 2) / 20m))
Boutb OUTB VSS V = V(VDD) * (1 - V(d)) * 0.5 * (1 + tanh((V(EN) - V(VDD) / 2) / 20m))
Bcharge VSS q I = 1m * 0.5 * (1 + tanh((V(EN) - V(VDD) / 2) / 20m)) * (1 - V(q))
Cq q VSS 1p
Rq q VSS 1T
Bfollow VSS p I = 1m * 0.5 * (1 - tanh((V(EN) - V(VDD) / 2) / 20m)) * (V(q) - V(p))
Cp p VSS 1p
Rp p VSS 1T
Rd d VSS 1G
Rs s VSS 1G
.ends sense_amp
