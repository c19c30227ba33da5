* balance: trip point of the latch without mismatch, found by bisection on the bitline split
* BLB sits at VDD - 25 mV and BL at BLB + x; balance_mv is the x above which OUT goes high

.include $ROOT/benches/fixture.sp

* EN stays low for 5 ns, as in a 100 MHz read; after 1.5 ns of precharge the previous
* decision still moved the trip point by about 9 mV
* EN stays high for 2.5 ns, because at ss 1.62 V the extracted latch had not decided
* after 1.5 ns at 0.05 mV from its trip point
Vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 7.5n)

* the first EN cycle sees the previous split and the second the new one
* the split changes while EN is low, and alter sets both values of each step
Vblb blb 0 {vdd-0.025}
Vbl bl blb pwl(0 0 3.2n 0 3.3n 0)

Xdut bl blb en out outb vdd vss sense_amp

.control
* ngspice reads > and < in a command as redirection, so comparisons use gt and lt
let lo = -0.04
let hi = 0.04
let previous = hi
let split = lo
let found = 1
let steps = 0

* the two ends of the bracket first, then bisection down to 0.1 mV
while steps lt 40
  alter @vbl[pwl] = [ 0 $&previous 3.2n $&previous 3.3n $&split ]
  tran 10p 10.4n
  let last = length(time) - 1
  let swing = v(out)[last] - v(outb)[last]
  let full = v(vdd)[0] / 2
  set swing = "$&swing"
  set full = "$&full"
  destroy all

  * an output still moving at the end of the second cycle is no decision
  if abs($swing) lt $full
    echo "balance: no decision at a split of $&split V"
    let found = 0
    break
  end
  let out_high = $swing gt 0

  if steps eq 0
    if out_high
      let found = 0
    end
  end
  if steps eq 1
    if out_high eq 0
      let found = 0
    end
  end
  if found eq 0
    echo "balance: the output does not flip between -40 mV and +40 mV"
    break
  end
  if steps gt 1
    if out_high
      let hi = split
    else
      let lo = split
    end
  end

  if hi - lo lt 0.1e-3
    break
  end
  let previous = split
  if steps eq 0
    let split = hi
  else
    let split = (lo + hi) / 2
  end
  let steps = steps + 1
end

if found and hi - lo lt 0.1e-3
  let balance_mv = (lo + hi) / 2 * 1e3
  print balance_mv
end
.endc

.end
