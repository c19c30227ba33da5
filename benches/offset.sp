* offset: input-referred offset of one mismatch sample, by bisection of the bitline split
* BLB sits at VDD - 25 mV and BL at BLB + x. offset_mv is the x above which OUT goes high in a
* read after idle, offset_b2b_mv the same in a read that follows another by 5 ns.

.include $ROOT/benches/fixture.sp

* the common source and the input-pair drains are never precharged. A decision leaves them about
* 0.3 V under their DC values, and they recover over tens of nanoseconds, so a read after idle
* starts from the operating point with EN low. In a back-to-back read the first EN cycle, at the
* same split, only pulls these nodes down, because the precharge clears the latch nodes.
* EN is high for 2.5 ns, so that a split near the trip point still decides at ss 1.62 V.
Vclk clk 0 pulse(0 {vdd} 0.1n 50p 50p 2.45n 7.5n)

Vblb blb 0 {vdd-0.025}
Vbl bl blb 0

Xdut bl blb en out outb vdd vss sense_amp

* with the default reltol of 1e-3 the truncation error allowed on the latch nodes moved single
* trip points by up to 3.5 mV; at 3e-5 with steps up to 100 ps, 17 of 18 trip points equalled
* those of runs at 2 ps and the 18th was 0.25 mV off, at half the cost of 10 ps steps
.option reltol=3e-5

.control
* the mismatch sample must stay the same over every decision, so the split is set with alter and
* reset is never called. Every decision starts from the operating point, so none remembers another
* and the trip point can be bisected.
* ngspice reads > and < in a command as redirection, so comparisons use gt and lt
let bound = 0.16
let resolution = 0.25e-3
let failed = 0
let total = 0
let state = 0

* state 0 is the read after idle, state 1 the back-to-back read
while state lt 2
  let lo = -bound
  let hi = bound
  let split = lo
  let steps = 0
  let done = 0

  * both ends first, then bisection until the bracket is under the resolution
  while done eq 0
    alter vbl dc = $&split
    if state eq 0
      tran 10p 2.5n 0 100p
    else
      tran 10p 10n 0 100p
    end
    let last = length(time) - 1
    let swing = v(out)[last] - v(outb)[last]
    let full = v(vdd)[0] / 2
    set swing = "$&swing"
    set full = "$&full"

    * the common source as the clock edge that decides starts, before EN moves, against its
    * operating point
    if steps eq 0
      let edge = state + 1
      let start = v(vdd)[0] * 0.05
      meas tran cs_edge find v(xdut.s) when v(clk)=$&start rise=$&edge
      let cs_shift = (cs_edge - v(xdut.s)[0]) * 1e3
      set cs_shift = "$&cs_shift"
    end
    destroy all
    let steps = steps + 1
    let total = total + 1

    * an output still moving at the end of the cycle is no decision
    if abs($swing) lt $full
      echo "offset: no decision at a split of $&split V"
      let failed = 1
      break
    end
    let out_high = $swing gt 0

    if steps eq 1
      if out_high
        echo "offset: OUT is already high at a split of -160 mV"
        let failed = 1
        break
      end
      let split = hi
    else
      if steps eq 2
        if out_high eq 0
          echo "offset: OUT does not go high up to a split of +160 mV"
          let failed = 1
          break
        end
      else
        if out_high
          let hi = split
        else
          let lo = split
        end
      end
      if hi - lo lt resolution
        let done = 1
      else
        let split = (lo + hi) / 2
      end
    end
  end
  if failed
    break
  end

  if state eq 0
    let offset_mv = (lo + hi) / 2 * 1e3
    let rest_cs_mv = $cs_shift
  else
    let offset_b2b_mv = (lo + hi) / 2 * 1e3
    let b2b_cs_mv = $cs_shift
  end
  let state = state + 1
end

if failed eq 0
  let offset_steps = total
  print offset_mv offset_b2b_mv rest_cs_mv b2b_cs_mv offset_steps
end
.endc

.end
