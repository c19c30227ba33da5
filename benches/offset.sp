* offset: input-referred offset of one mismatch sample, from a stepped ramp of the bitline split
* BLB sits at VDD - 25 mV and BL at BLB + x; offset_mv is the x above which OUT goes high

Vdd vdd 0 {vdd}
Vss vss 0 0
Vdden vdden 0 {vdd}

* EN comes through two inverters, as from the array's timing chain
* EN is low for 5 ns, as in a 100 MHz read, so the previous decision is remembered as in a read
* EN is high for 2.5 ns, so that a split near the trip point still decides at ss 1.62 V
Vclk clk 0 pulse(0 {vdd} 0.1n 50p 50p 2.45n 7.5n)
Xdrv1_n enb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdrv1_p enb clk vdden vdden sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xdrv2_n en enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdrv2_p en enb vdden vdden sky130_fd_pr__pfet_01v8 w=2 l=0.15

* each step is two EN cycles, the first at the split of the step before and the second at its own
* the split changes while EN is low, and alter sets both values of each step
Vblb blb 0 {vdd-0.025}
Vbl bl blb pwl(0 -0.16 2.8n -0.16 2.9n -0.16)

Xdut bl blb en out outb vdd vss sense_amp
Cout out 0 10f
Coutb outb 0 10f

* with the default reltol of 1e-3 the truncation error allowed on the latch nodes moved single
* trip points by up to 3.5 mV; at 3e-5 with steps up to 100 ps, 17 of 18 trip points equalled
* those of runs at 2 ps and the 18th was one fine step off, at half the cost of 10 ps steps
.option reltol=3e-5

.control
* the mismatch sample must stay the same over the whole ramp, so the input is stepped with
* alter on the source and reset is never called
* ngspice reads > and < in a command as redirection, so comparisons use gt and lt
let coarse = 8e-3
let fine = 0.25e-3
let bound = 0.16
let coarse_steps = 40
let max_steps = 200

* phase 0 ramps up coarsely from -bound, phase 1 finely up from the last low coarse
* point, phase 2 finely down from the first high fine point
let phase = 0
let index = 0
let base = -bound
let split = -bound
let previous = split
let found = 0
let failed = 0
let steps = 0

while steps lt max_steps
  alter @vbl[pwl] = [ 0 $&previous 2.8n $&previous 2.9n $&split ]
  tran 10p 10n 0 100p
  let last = length(time) - 1
  let swing = v(out)[last] - v(outb)[last]
  let full = v(vdd)[0] / 2
  set swing = "$&swing"
  set full = "$&full"
  destroy all
  let steps = steps + 1

  * an output still moving at the end of the second cycle is no decision
  if abs($swing) lt $full
    echo "offset: no decision at a split of $&split V"
    let failed = 1
    break
  end
  let out_high = $swing gt 0
  let previous = split

  if phase eq 0
    if out_high
      if index eq 0
        echo "offset: OUT is already high at a split of -160 mV"
        let failed = 1
        break
      end
      let phase = 1
      let base = split - coarse
      let index = 1
    else
      if index ge coarse_steps
        echo "offset: OUT does not go high up to a split of +160 mV"
        let failed = 1
        break
      end
      let index = index + 1
    end
  else
    if phase eq 1
      if out_high
        if index eq 1
          * the decision remembers more than the coarse step showed, so the fine ramp
          * starts again one coarse step lower
          let base = base - coarse
          let index = 0
          if base lt -bound
            echo "offset: OUT is already high at a split of -160 mV"
            let failed = 1
            break
          end
        else
          let phase = 2
          let base = split
          let index = 0
        end
      end
      let index = index + 1
    else
      if out_high eq 0
        let found = 1
        break
      end
      let index = index + 1
    end
  end

  if phase eq 0
    let split = -bound + index * coarse
  end
  if phase eq 1
    let split = base + index * fine
  end
  if phase eq 2
    let split = base - index * fine
  end
  if abs(split) gt bound + fine / 2
    echo "offset: the fine ramp left the range of -160 mV to +160 mV"
    let failed = 1
    break
  end
end

* base is the first high point of the upward ramp and index the steps down to the first low
* point; each trip point lies half a fine step inside the pair of points around it
if found
  let hysteresis_mv = (index - 1) * fine * 1e3
  let offset_mv = (base - fine / 2 - (index - 1) * fine / 2) * 1e3
  let offset_steps = steps
  print offset_mv hysteresis_mv offset_steps
else
  if failed eq 0
    echo "offset: the ramp ran out of steps"
  end
end
.endc

.end
