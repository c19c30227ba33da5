* balance: trip point of the latch without mismatch, found by bisection on the bitline split
* BLB sits at VDD - 25 mV and BL at BLB + x. balance_mv is the x above which OUT goes high, printed
* for a read after idle and then for a read that follows another by 5 ns at the same split.

.include $ROOT/benches/fixture.sp

* a read after idle starts from the operating point with EN low; a back-to-back read follows an
* EN cycle, after which the common source and the input-pair drains are still low
* EN stays high for 2.5 ns, because at ss 1.62 V the extracted latch had not decided
* after 1.5 ns at 0.05 mV from its trip point
Vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 7.5n)

Vblb blb 0 {vdd-0.025}
Vbl bl blb pwl(0 0 3.2n 0 3.3n 0)

Xdut bl blb en out outb vdd vss sense_amp

.control
* ngspice reads > and < in a command as redirection, so comparisons use gt and lt
let failed = 0
let state = 0

* state 0 is the read after idle, state 1 the back-to-back read
while state lt 2
  let lo = -0.04
  let hi = 0.04
  let split = lo
  let steps = 0
  let done = 0

  * the two ends of the bracket first, then bisection down to 0.1 mV
  while done eq 0
    alter @vbl[pwl] = [ 0 $&split 3.2n $&split 3.3n $&split ]
    if state eq 0
      tran 10p 2.9n
    else
      tran 10p 10.4n
    end
    let last = length(time) - 1
    let swing = v(out)[last] - v(outb)[last]
    let full = v(vdd)[0] / 2
    set swing = "$&swing"
    set full = "$&full"
    destroy all
    let steps = steps + 1

    * an output still moving at the end of the cycle is no decision
    if abs($swing) lt $full
      echo "balance: no decision at a split of $&split V"
      let failed = 1
      break
    end
    let out_high = $swing gt 0

    if steps eq 1
      let failed = out_high
    end
    if steps eq 2
      let failed = out_high eq 0
    end
    if failed
      echo "balance: the output does not flip between -40 mV and +40 mV"
      break
    end
    if steps gt 2
      if out_high
        let hi = split
      else
        let lo = split
      end
    end

    if steps eq 1
      let split = hi
    else
      if hi - lo lt 0.1e-3
        let done = 1
      else
        let split = (lo + hi) / 2
      end
    end
  end
  if failed
    break
  end

  let balance_mv = (lo + hi) / 2 * 1e3
  print balance_mv
  let state = state + 1
end
.endc

.end
