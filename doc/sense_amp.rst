Sense amplifier
===============

The cell ``sense_amp`` is the read sense amplifier of one port of the dual-port SRAM. It is the
current-controlled latch of "Low-Voltage Low-Power Comparator Design Techniques" (section II),
built from the kit's ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8`` devices, with an
inverter on each latch node in place of the paper's buffer stage.

Circuit
-------

The bitlines drive the gates of an NMOS input pair. Each input device feeds the source of one
device of a cross-coupled NMOS pair, whose drains are the latch nodes ``qa`` and ``qb``. A
cross-coupled PMOS pair and two precharge PMOS devices pull the latch nodes to VDD, and an NMOS tail
switch connects the common source of the input pair to VSS. ``qa`` drives ``OUT`` and ``qb`` drives
``OUTB`` through the inverters.

While EN is low, the tail is off and both latch nodes are precharged to VDD. When EN rises, the
tail conducts, the input pair steers the current according to BL and BLB, and the latch
regenerates. The latch node on the side of the higher bitline falls, and its inverter drives its
output high.

The reference names are those of figure 1 of the paper. Each finger is written in the schematic as
its own instance, exactly as extraction finds it, because the kit draws an independent threshold
for every instance. Finger k of an input device is in series with finger k of its latch NMOS
device.

.. list-table::
   :header-rows: 1

   * - Device
     - Reference
     - Role
     - Type
     - w (µm)
     - L (µm)
     - nf
   * - ``precharge_a``, ``precharge_b``
     - ML1, ML2
     - precharge of ``qa`` and ``qb``, gates on EN
     - PMOS
     - 0.42
     - 0.15
     - 1
   * - ``input_a``, ``input_b``
     - ML3, ML4
     - input pair, gates on BL and BLB
     - NMOS
     - 2.55
     - 0.2
     - 2
   * - ``latch_pa``, ``latch_pb``
     - ML5, ML6
     - cross-coupled PMOS pair
     - PMOS
     - 0.84
     - 0.15
     - 2
   * - ``latch_na``, ``latch_nb``
     - ML7, ML8
     - cross-coupled NMOS pair
     - NMOS
     - 2.55
     - 0.2
     - 2
   * - ``tail``
     - ML9
     - tail switch, gate on EN
     - NMOS
     - 1.0
     - 0.15
     - 2
   * - ``buffer_na``, ``buffer_nb``
     - MD1 to MD8
     - output inverters, NMOS side
     - NMOS
     - 0.84
     - 0.15
     - 1
   * - ``buffer_pa``, ``buffer_pb``
     - MD1 to MD8
     - output inverters, PMOS side
     - PMOS
     - 0.84
     - 0.15
     - 2

The sizing is ``designs/sense_amp.toml``. It was chosen by hand and will be replaced by the
optimiser. The input pair and the latch NMOS pair are both two fingers of 2.55/0.2 µm, which the
kit's NMOS matching constant with its factor F(w, L) (1.54 at this finger) puts at 7.3 mV of pair
threshold sigma each. Both NMOS pairs need the same care, because the bitlines are precharged to
VDD and the read common mode sits at the upper edge of the window of equation (18) (section IV.2).
There the input pair starts in the triode region, and a threshold shift on one latch NMOS device
moves the trip point slightly more than the same shift on one input device. The PMOS latch pair
has no term in equation (17) (section IV.1), and its width is set by speed.

The length of the latch NMOS devices sets the regeneration speed. The wiring of the latch nodes
adds about 110 ps at ss_1v62, mostly through the capacitance between ``qa`` and ``qb``, which
costs about 27 ps for each fF. Two fingers of 2.04/0.25 µm, with the same gate area and 7.1 mV of
sigma, gave 414 ps at ss_1v62 in ``signoff sim`` of the delay bench on the extracted layout of the
same generator, so the shorter and wider finger was taken. The gate area of
both NMOS pairs also sets most of the energy, because the common source and the series nodes under
it are charged again in every precharge. The energy row is not met on this sizing.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``BL``, ``BLB``
     - input
     - Bitline pair of one port.
   * - ``EN``
     - input
     - Sense enable. High evaluates and low precharges.
   * - ``OUT``
     - output
     - High when BL is above BLB at the rising edge of EN. Valid from the specified delay after EN
       rises until EN falls. Low while EN is low.
   * - ``OUTB``
     - output
     - High when BLB is above BL at the rising edge of EN. Valid in the same window as OUT. Low
       while EN is low.
   * - ``VDD``
     - supply
     - 1.62 V to 1.98 V.
   * - ``VSS``
     - supply
     - Ground.

Note that OUT and OUTB are not held. While EN is low, the latch nodes are precharged to VDD and
the inverters drive both outputs low, so the outputs must be sampled before EN falls.

Layout
------

``make layout`` draws the cell. Magic's device generators draw each finger as a GDS cell, a
klayout.db placer places the fingers in rows, and the project's own router connects them on li1,
met1 and met2. The pins are labelled on metal in the top cell. The whole cell is the mirror image of
itself about its vertical centre line, with every A device and net on one side and its B partner
on the other.

.. list-table::
   :header-rows: 1

   * - Rows
     - Order, left to right
   * - input pair stacked on the latch NMOS pair, one row per finger
     - dummy, ``s``, input, ``xa``, latch, ``qa`` | ``qb``, latch, ``xb``, input, ``s``, dummy, with
       A and B exchanged in every other row
   * - tail and NMOS buffers
     - ``buffer_na``, tail fingers, ``buffer_nb``
   * - latch PMOS pair, one row per finger
     - dummy, ``VDD``, ``qa`` | ``qb``, ``VDD``, dummy, with A and B exchanged in every other row
   * - precharge and PMOS buffers
     - ``buffer_pa``, ``precharge_a`` | ``precharge_b``, ``buffer_pb``

Each input finger shares its diffusion with the latch finger in series with it. With two fingers,
the rows of a pair form a common-centroid quad: A at top left and bottom right, B at top right and
bottom left. This departs from the single strip (dummy, A, B, B, A, dummy) of the plan. Mirroring
such a strip maps A onto A, so its latch nodes cannot be routed as mirror images. On a continuous
strip ``qa`` also takes both end drains and ``qb`` one shared drain. Both give a fixed offset, which
the sigma rows cannot see. In the quad each row is broken between ``qa`` and ``qb``, both latch
nodes have the same drain area, and every net of a matched pair is routed as the mirror image of
its partner. The wires of ``qa`` and ``qb`` that must cross the centre line run on four tracks
between two facing rows, alternating ``qa`` and ``qb``, so that the block is also its own mirror
image top to bottom with A and B exchanged.

A P+ guard ring tied to VSS surrounds the NMOS rows, and an N+ guard ring tied to VDD surrounds the
PMOS rows inside the n-well. The top side of the N+ ring and the bottom side of the P+ ring are two
tap strips 0.31 µm apart, each with its own li1 and met1, and every net that leaves a ring crosses
it on met2. Every terminal of a dummy is tied to its own rail. ``parma area`` returns the bounding
box of a sizing from the same placement code without drawing, which the optimiser will use as its
area estimate.

Extraction cannot see a missing guard ring, so ``make check-ring`` reads the built GDS and checks
that a closed loop of P+ tap, li1 and met1, labelled VSS and outside the n-well, surrounds every
finger of the input and latch NMOS pairs. Each device instance carries its design device name as
GDS property 1, which is how the check finds the matched fingers. The fault ``guard_ring_removed``
draws one side of the ring only, and the check must report it.

The routing channels of this layout make it too large for the area row with any sizing, and
slow it after extraction. A second layout without channels, with each matched group drawn as two
rows of continuous diffusion and the latch PMOS rows directly over the latch NMOS rows, is
planned but not drawn yet.

Testbenches
-----------

Every bench is run by ``signoff`` on the extracted netlist, at the corners of its rows. Each
output drives 10 fF. EN comes from two inverters on their own supply, as from the array's timing
chain, and their charge is counted in the energy, because an ideal source on EN would give back on
the falling edge the charge it drew on the rising edge.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
   * - ``offset``
     - One mismatch sample a run. BLB at VDD − 25 mV and BL above it by a split, stepped up from
       −160 mV in 8 mV steps until OUT goes high, then in 0.25 mV steps up from the last low
       coarse step until OUT goes high, and down again until it goes low. Each step runs two EN
       cycles (2.5 ns high, 5 ns low), the first at the split of the step before, and sets the
       source with ``alter``, so the sample's thresholds are kept. The offset is the mean of the
       two fine trip points, each taken half a step inside the pair of splits around it, and the
       hysteresis is their difference. A split outside ±160 mV, or an output that has not decided
       at the end of a step, prints no offset, and the run fails.
     - ``offset_mv``, ``hysteresis_mv``, ``offset_steps``
   * - ``delay``
     - BL at VDD and BLB at VDD − 50 mV for the first EN pulse, then the reverse for the second.
       The bitlines change while EN is low. The delay is taken from EN at VDD/2 to the rising
       output at VDD/2.
     - ``delay_pos_ps``, ``delay_neg_ps``
   * - ``energy``
     - EN at 100 MHz, with a split of 50 mV that changes sign in every cycle while EN is low. The
       charge drawn from VDD and from the supply of the EN inverters over eight whole cycles,
       after a first cycle that settles the latch, is multiplied by VDD and divided by eight.
     - ``energy_fj``
   * - ``balance``
     - BLB at VDD − 25 mV and BL above it by a split, with mismatch off. The split is found by
       bisection between −40 mV and +40 mV to 0.1 mV, with EN low for 5 ns of every cycle. Each
       step runs two EN cycles, the first at the split of the step before, and sets the sources
       with ``alter``. The figure is the split above which OUT goes high.
     - ``balance_mv``

The ``balance`` figure shows a systematic offset, such as one from unequal loads on the latch
nodes, which the sigma rows cannot see. The row ``balance`` of the project's own configuration holds it within ±6.6 mV, which is what the 36 mV of ``offset_3sigma`` leaves after three times the optimiser's sigma target of 9.8 mV. A
trip point outside ±40 mV prints no figure, and the run fails. The kickback and pattern benches
come with later parts of the project.

The offset bench runs every transient with reltol = 3e-5 and steps of at most 100 ps. With the
default reltol of 1e-3 the truncation error allowed on the latch nodes moved single trip points by
up to 3.5 mV, and 20 ps steps at that reltol by up to 1.75 mV. With the chosen settings, 18 runs
of the extracted netlist (four mismatch samples at five corners) gave 17 trip points equal to
those of runs at 2 ps steps and a reltol of 1e-4 or 1e-5, and one 0.25 mV off. If the previous decision is remembered more strongly than one
coarse step covers, the first fine step is already high, and the fine ramp starts again one
coarse step lower. ``tests/test_offset.py`` holds that path on a behavioural stand-in with a known
trip point and memory (``tests/cases/hysteretic_latch.spice``).

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
   * - ``tt_1v62``
     - tt
     - 1.62 V
     - 27 °C
   * - ``tt_1v98``
     - tt
     - 1.98 V
     - 27 °C
   * - ``ss_1v62``
     - ss
     - 1.62 V
     - 27 °C
   * - ``ss_1v98``
     - ss
     - 1.98 V
     - 27 °C
   * - ``ff_1v62``
     - ff
     - 1.62 V
     - 27 °C
   * - ``ff_1v98``
     - ff
     - 1.98 V
     - 27 °C

The energy row is held at the typical corners only, as the specification sets it.

Results
-------

The figures are from the sign-off run of ``.ci/run`` on commit a0748eb in a clean clone, on the
netlist that Magic extracted from the layout. The figures in parentheses are from
``signoff sim signoff/sense_amp.toml delay energy --schematic`` on the same commit. The limits are
400 ps for each delay, 250 fJ for the energy at the typical corners, and ±6.6 mV for the balance.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``delay_pos`` (ps)
     - ``delay_neg`` (ps)
     - ``energy`` (fJ)
     - ``balance`` (mV)
   * - ``tt_1v62``
     - 297 (208)
     - 280 (197)
     - 207 (146)
     - -1.6
   * - ``tt_1v98``
     - 199 (138)
     - 190 (133)
     - 342 (241)
     - -1.3
   * - ``ss_1v62``
     - 358 (251)
     - 331 (236)
     - not held
     - +0.6
   * - ``ss_1v98``
     - 232 (161)
     - 221 (154)
     - not held
     - -1.3
   * - ``ff_1v62``
     - 248 (174)
     - 236 (167)
     - not held
     - -1.3
   * - ``ff_1v98``
     - 172 (121)
     - 166 (117)
     - not held
     - -1.5

The energy at tt_1v98 is over its row, and the cell is 121.7 µm² against a row of 60 µm²
(6.39 µm by 19.04 µm). Both stand on ``signoff/pending``. DRC in the kit's KLayout deck and in
Magic, LVS and extraction pass in the same run. In its extracted netlist the wiring of ``qa`` and
``qb`` is 7.35 fF and 7.39 fF, with 2.90 fF between them, and the common source ``s`` carries
6.24 fF. ``parma wiring`` gives the same figures from the netlist that ``signoff extract`` wrote
on commit 80a4bc5, whose layout is unchanged.

The offset weight of a matched device is the shift of the trip point for a 20 mV shift of its
gate, with mismatch off. It is deterministic in both views, so it shows what extraction does to
the offset, where two unpaired sigmas of 40 samples cannot. The figures below are from
``make weights`` on commit 80a4bc5, with the trip point bisected to 0.02 mV at a reltol of 1e-7 on
the balance bench's circuit. The gates of a device are moved 20 mV below their net, so a positive
weight means that the device pulls the trip point up.

.. list-table::
   :header-rows: 1

   * - Device
     - tt_1v62 schematic (mV)
     - tt_1v62 extracted (mV)
     - tt_1v98 schematic (mV)
     - tt_1v98 extracted (mV)
   * - ``input_a``
     - +20.00
     - +20.00
     - +20.00
     - +20.00
   * - ``input_b``
     - −20.00
     - −19.90
     - −20.02
     - −19.88
   * - ``latch_na``
     - +39.96
     - +38.93
     - +40.33
     - +40.80
   * - ``latch_nb``
     - −32.48
     - −32.58
     - −33.79
     - −34.88
   * - ``latch_pa``
     - +0.65
     - +0.74
     - +1.06
     - +1.33
   * - ``latch_pb``
     - −0.63
     - −0.74
     - −1.07
     - −1.31

The input and latch NMOS weights of the two views agree within 3.2%. The PMOS latch weights are
15% to 26% higher extracted, on figures of about 1 mV. A latch NMOS device weighs about twice an
input device at this common mode. The two latch NMOS weights differ by about 7 mV because BLB is
held at VDD − 25 mV, so the common mode of BL moves with the sign of the trip-point shift. With no
shift the trip point reads −0.01 mV and +0.01 mV on the schematic and −1.55 mV and −2.08 mV
extracted at tt_1v62 and tt_1v98, where the ``balance`` bench gave −1.6 mV and −1.3 mV in the
sign-off run above. The bench runs at the default reltol of 1e-3 with two EN cycles a step, and
the weights deck at 1e-7 with one transient a step, and the difference has not been split
between the two.

The offset rows were judged in the sign-off run of ``.ci/run`` on commit ce6214f in a clean
clone, on two cores, with 40 mismatch samples (seeds 1 to 40) at each corner on the extracted
netlist. The limit of both sigma rows is 12 mV, and the stretch row ``offset_3sigma`` asks for the
mean ± 3σ within ±36 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Row
     - σ (mV)
     - Mean (mV)
     - Mean ± 3σ (mV)
   * - ``tt_1v62``
     - ``offset_sigma``
     - 13.39
     - +2.17
     - −38.0 to +42.3
   * - ``tt_1v98``
     - ``offset_sigma``
     - 14.29
     - +2.06
     - −40.8 to +44.9
   * - ``ss_1v62``
     - ``offset_sigma_extremes``
     - 13.10
     - +0.92
     - −38.4 to +40.2
   * - ``ss_1v98``
     - ``offset_sigma_extremes``
     - 13.82
     - +2.08
     - −39.4 to +43.6
   * - ``ff_1v62``
     - ``offset_sigma_extremes``
     - 13.92
     - +2.23
     - −39.5 to +44.0
   * - ``ff_1v98``
     - ``offset_sigma_extremes``
     - 14.73
     - +1.97
     - −42.2 to +46.2

Both sigma rows are missed at every corner and stand on ``signoff/pending``. ``make mc`` gives
13.2 mV at tt_1v62 and 14.2 mV at tt_1v98 from 500 samples, with a mean within ±0.4 mV of zero
(``doc/montecarlo.rst``), so the hand sizing misses the row by about 10% to 18%, and the mean of
+2 mV in the 40 sign-off samples is a sampling effect.

The same 240 runs were repeated on commit ce6214f through ``parma mc --corners
tt_1v62,tt_1v98,ss_1v62,ss_1v98,ff_1v62,ff_1v98 --samples 40 --first-seed 1 --workers 6`` on the
netlist that ``signoff extract`` wrote, and every sample gave the same offset as in sign-off. In a
first repeat, before ``parma.sim`` turned off ngspice's BSIM4 parameter check as signoff does, 6 of
the 40 samples at each ff corner differed by up to 0.25 mV, because the check clamped the kit's A2
there. In the repeat on ce6214f an offset run cost 2.5 s to 2.6 s of a core on average and at most 4.1 s,
against the 5 s allowed, with six runs at a time on eight cores. The ramp took 40 steps on average
and at most 58. The 1000 runs of ``make mc`` cost at most 4.0 s each.

The delay bench takes its first decision (``delay_pos``) after a precharge that has settled
completely, as after an idle period, and its second after 5 ns of precharge. The first is the
slower of the two in the schematic as well, so the difference is one of history, not of sign.
