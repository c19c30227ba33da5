* pattern stand-in: a timing stand-in for the pattern bench, with its sixteen sense amplifiers only and no array
* sixteen decisions of every amplifier at 100 MHz; standin_errors counts those that came out wrong

Vdd vdd 0 {vdd}
Vss vss 0 0
Vdden vdden 0 {vdd}

* EN comes through two inverters, as in the benches of one amplifier, with the second four times
* as wide to drive sixteen
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
Xdrv1_n enb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdrv1_p enb clk vdden vdden sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xdrv2_n1 en enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdrv2_n2 en enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdrv2_n3 en enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdrv2_n4 en enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdrv2_p1 en enb vdden vdden sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xdrv2_p2 en enb vdden vdden sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xdrv2_p3 en enb vdden vdden sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xdrv2_p4 en enb vdden vdden sky130_fd_pr__pfet_01v8 w=2 l=0.15

* in cycle c amplifier k reads bit floor((c + floor(k / 4)) / 2^(k mod 4)) mod 2, and a bit of 1
* puts BL 50 mV above BLB; the split changes at 8.5 ns of a cycle, while EN is low

Vbl0 bl0 0 pulse({vdd-0.05} {vdd} 8.5n 100p 100p 9.9n 20n)
Vblb0 blb0 0 pulse({vdd} {vdd-0.05} 8.5n 100p 100p 9.9n 20n)
Xsa0 bl0 blb0 en out0 outb0 vdd vss sense_amp
Cout0 out0 0 10f
Coutb0 outb0 0 10f

Vbl1 bl1 0 pulse({vdd-0.05} {vdd} 18.5n 100p 100p 19.9n 40n)
Vblb1 blb1 0 pulse({vdd} {vdd-0.05} 18.5n 100p 100p 19.9n 40n)
Xsa1 bl1 blb1 en out1 outb1 vdd vss sense_amp
Cout1 out1 0 10f
Coutb1 outb1 0 10f

Vbl2 bl2 0 pulse({vdd-0.05} {vdd} 38.5n 100p 100p 39.9n 80n)
Vblb2 blb2 0 pulse({vdd} {vdd-0.05} 38.5n 100p 100p 39.9n 80n)
Xsa2 bl2 blb2 en out2 outb2 vdd vss sense_amp
Cout2 out2 0 10f
Coutb2 outb2 0 10f

Vbl3 bl3 0 pulse({vdd-0.05} {vdd} 78.5n 100p 100p 79.9n 160n)
Vblb3 blb3 0 pulse({vdd} {vdd-0.05} 78.5n 100p 100p 79.9n 160n)
Xsa3 bl3 blb3 en out3 outb3 vdd vss sense_amp
Cout3 out3 0 10f
Coutb3 outb3 0 10f

Vbl4 bl4 0 pulse({vdd} {vdd-0.05} 8.5n 100p 100p 9.9n 20n)
Vblb4 blb4 0 pulse({vdd-0.05} {vdd} 8.5n 100p 100p 9.9n 20n)
Xsa4 bl4 blb4 en out4 outb4 vdd vss sense_amp
Cout4 out4 0 10f
Coutb4 outb4 0 10f

Vbl5 bl5 0 pulse({vdd-0.05} {vdd} 8.5n 100p 100p 19.9n 40n)
Vblb5 blb5 0 pulse({vdd} {vdd-0.05} 8.5n 100p 100p 19.9n 40n)
Xsa5 bl5 blb5 en out5 outb5 vdd vss sense_amp
Cout5 out5 0 10f
Coutb5 outb5 0 10f

Vbl6 bl6 0 pulse({vdd-0.05} {vdd} 28.5n 100p 100p 39.9n 80n)
Vblb6 blb6 0 pulse({vdd} {vdd-0.05} 28.5n 100p 100p 39.9n 80n)
Xsa6 bl6 blb6 en out6 outb6 vdd vss sense_amp
Cout6 out6 0 10f
Coutb6 outb6 0 10f

Vbl7 bl7 0 pulse({vdd-0.05} {vdd} 68.5n 100p 100p 79.9n 160n)
Vblb7 blb7 0 pulse({vdd} {vdd-0.05} 68.5n 100p 100p 79.9n 160n)
Xsa7 bl7 blb7 en out7 outb7 vdd vss sense_amp
Cout7 out7 0 10f
Coutb7 outb7 0 10f

Vbl8 bl8 0 pulse({vdd-0.05} {vdd} 8.5n 100p 100p 9.9n 20n)
Vblb8 blb8 0 pulse({vdd} {vdd-0.05} 8.5n 100p 100p 9.9n 20n)
Xsa8 bl8 blb8 en out8 outb8 vdd vss sense_amp
Cout8 out8 0 10f
Coutb8 outb8 0 10f

Vbl9 bl9 0 pulse({vdd} {vdd-0.05} 18.5n 100p 100p 19.9n 40n)
Vblb9 blb9 0 pulse({vdd-0.05} {vdd} 18.5n 100p 100p 19.9n 40n)
Xsa9 bl9 blb9 en out9 outb9 vdd vss sense_amp
Cout9 out9 0 10f
Coutb9 outb9 0 10f

Vbl10 bl10 0 pulse({vdd-0.05} {vdd} 18.5n 100p 100p 39.9n 80n)
Vblb10 blb10 0 pulse({vdd} {vdd-0.05} 18.5n 100p 100p 39.9n 80n)
Xsa10 bl10 blb10 en out10 outb10 vdd vss sense_amp
Cout10 out10 0 10f
Coutb10 outb10 0 10f

Vbl11 bl11 0 pulse({vdd-0.05} {vdd} 58.5n 100p 100p 79.9n 160n)
Vblb11 blb11 0 pulse({vdd} {vdd-0.05} 58.5n 100p 100p 79.9n 160n)
Xsa11 bl11 blb11 en out11 outb11 vdd vss sense_amp
Cout11 out11 0 10f
Coutb11 outb11 0 10f

Vbl12 bl12 0 pulse({vdd} {vdd-0.05} 8.5n 100p 100p 9.9n 20n)
Vblb12 blb12 0 pulse({vdd-0.05} {vdd} 8.5n 100p 100p 9.9n 20n)
Xsa12 bl12 blb12 en out12 outb12 vdd vss sense_amp
Cout12 out12 0 10f
Coutb12 outb12 0 10f

Vbl13 bl13 0 pulse({vdd} {vdd-0.05} 8.5n 100p 100p 19.9n 40n)
Vblb13 blb13 0 pulse({vdd-0.05} {vdd} 8.5n 100p 100p 19.9n 40n)
Xsa13 bl13 blb13 en out13 outb13 vdd vss sense_amp
Cout13 out13 0 10f
Coutb13 outb13 0 10f

Vbl14 bl14 0 pulse({vdd-0.05} {vdd} 8.5n 100p 100p 39.9n 80n)
Vblb14 blb14 0 pulse({vdd} {vdd-0.05} 8.5n 100p 100p 39.9n 80n)
Xsa14 bl14 blb14 en out14 outb14 vdd vss sense_amp
Cout14 out14 0 10f
Coutb14 outb14 0 10f

Vbl15 bl15 0 pulse({vdd-0.05} {vdd} 48.5n 100p 100p 79.9n 160n)
Vblb15 blb15 0 pulse({vdd} {vdd-0.05} 48.5n 100p 100p 79.9n 160n)
Xsa15 bl15 blb15 en out15 outb15 vdd vss sense_amp
Cout15 out15 0 10f
Coutb15 outb15 0 10f

* the step control of the offset bench: a tolerance of 3e-5 and steps of at most 100 ps, printed
* on the 5 ps grid that the reads below index
.option reltol=3e-5

.control
tran 5p 160n 0 100p
linearize
let half = v(vdd)[0] / 2

* OUT is read at 5.2 ns of every cycle, 1 ns before EN falls at tt 1.98 V, which is index
* 1040 + 2000 * cycle on the 5 ps grid of linearize
* ngspice reads > and < in a command as redirection, so comparisons use gt and lt
let standin_errors = 0
let standin_bits = 0
foreach amp 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let right = (v(out$amp) gt half) eq (v(bl$amp) gt v(blb$amp))
  let cycle = 0
  while cycle lt 16
    let standin_errors = standin_errors + 1 - right[1040 + 2000 * cycle]
    let standin_bits = standin_bits + 1
    let cycle = cycle + 1
  end
end
print standin_errors standin_bits
.endc

.end
