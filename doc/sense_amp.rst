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

Extraction
----------

Sign-off simulates the netlist that Magic extracts from the layout with both wire resistance and
capacitance. ``make pex`` runs ``signoff extract`` with the configuration's ``pex`` variable unset
(``-D pex=``), which writes Magic's own R and C netlist to ``build/extracted/sense_amp.spice``,
and ``parma pex`` reduces its supply networks into ``build/pex/sense_amp.spice``.
``signoff/sense_amp.toml`` gives that file to sign-off under ``extracted``, and sign-off confirms
that it matches the schematic and carries at least half of Magic's capacitance. ``make mc`` and
``make weights`` run on the same file.

Magic's netlist of the hand sizing holds 956 resistors, of which 875 lie on VDD and VSS. Magic's
own network reduction leaves each supply nearly dense, with 448 resistors between 47 nodes on VDD
and 427 between 42 nodes on VSS, and these networks made every run two to four times slower than
on the C netlist. ``parma pex`` replaces the network of each supply by its exact equivalent among
the port and the drain, source and body terminals of every device that is not a dummy (the Schur
complement of its conductance matrix). Every other node of the supply that a device or a
capacitor touches, which is a terminal of a dummy or the end of a capacitor, is tied to the port
by its driving-point resistance. Signal nets, capacitors and devices are written as Magic
extracted them and in Magic's order, so a seed draws the same mismatch sample on both netlists.
The supply networks fall to 151 and 92 resistors.

The supply resistance cannot be dropped altogether. Without it ``delay_pos`` at ss_1v62 reads
13.0 ps less on Magic's netlist (7.8 ps of it on VSS), because the tail's source reaches the VSS
port through about 105 Ω and the NMOS buffers' sources through about 240 Ω. Without the
resistance of the common source it reads 15.5 ps less, from about 180 Ω between the tail's drain
and the sources of the input pair, and without that of the latch nodes 7.8 ps less. The
resistances are driving-point resistances computed from the resistors of Magic's netlist. Most of these
resistances are the contacts and li1 of the 1 µm tail fingers and of the diffusion columns. The
figures come from copies of Magic's netlist with the resistors of those nets shorted, run on the
delay bench through ``parma.sim``. That netlist was extracted from the layout of commit 91290ab,
which every later commit of this change draws alike (``signoff extract`` wrote the same file
byte for byte from the working tree of commit d0f76e9).

Both netlists give the same figures. The table compares them in ``signoff sim`` of the delay and
energy benches on commit d0f76e9, with ``-D pex=`` for Magic's netlist, and in ``parma time`` of
one offset run (seed 1, tt_1v98), pinned to one core, on copies of the same two netlists taken
from the working tree before that commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Magic's netlist
     - Reduced netlist
   * - resistors on VDD and VSS
     - 875
     - 243
   * - ``delay_pos``, ``delay_neg`` at ss_1v62 (ps)
     - 396.33, 362.43
     - 396.32, 362.41
   * - largest difference of a delay at any corner (ps)
     - none
     - 0.02
   * - ``energy`` at tt_1v62, tt_1v98 (fJ)
     - 206.81, 342.65
     - 206.81, 342.64
   * - ``offset_mv`` of seed 1 at tt_1v98 (mV)
     - 6.125
     - 6.125
   * - one offset run, default solver (s of a core)
     - 13.9 to 14.2
     - 9.3 to 9.5
   * - one offset run, KLU (s of a core)
     - 7.1 to 7.8
     - 5.3 to 5.4

Every run of sign-off and of ``parma`` uses ngspice's KLU solver (``options = "klu"`` in
``signoff/sense_amp.toml`` and ``.option klu`` in the decks that ``parma.sim`` writes). It gave the
same figures as the default solver in every run compared and took 0.4 to 0.75 of its time on the
R and C netlists in the ``parma time`` runs of the offset, delay and stand-in benches. It took
about 8% more on one deck of the equation study, which runs on the schematic: 6.7 s against
6.2 s of a core for the deck of the sense amplifier at tt_1v98 and a common mode of VDD − 0.3 V,
copied from the ``.ci/run`` of commit 5153be4 and run by ngspice with and without
``.option klu``.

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

The figures on the R and C netlist are from the sign-off run of ``.ci/run`` on commit d0f76e9 in a
clean clone, on two cores, on the netlist of ``make pex``. The figures on the C netlist are from
``signoff sim`` of the delay, energy and balance benches on a copy of ``signoff/sense_amp.toml``
without ``parasitics`` and ``extracted``, which simulates Magic's C-only extraction, and the
schematic figures from ``signoff sim signoff/sense_amp.toml delay energy --schematic``, both on the
same commit. The limits are 400 ps for each delay, 250 fJ for the energy at the typical corners,
and ±6.6 mV for the balance.

.. list-table:: Delay (ps)
   :header-rows: 1

   * - Corner
     - ``delay_pos`` schematic
     - ``delay_pos`` C
     - ``delay_pos`` R and C
     - ``delay_neg`` schematic
     - ``delay_neg`` C
     - ``delay_neg`` R and C
   * - ``tt_1v62``
     - 208
     - 297
     - 332.6
     - 197
     - 280
     - 309.7
   * - ``tt_1v98``
     - 138
     - 199
     - 227.0
     - 133
     - 190
     - 214.5
   * - ``ss_1v62``
     - 251
     - 358
     - 396.3
     - 236
     - 331
     - 362.4
   * - ``ss_1v98``
     - 161
     - 232
     - 262.5
     - 154
     - 221
     - 246.3
   * - ``ff_1v62``
     - 174
     - 248
     - 280.3
     - 167
     - 236
     - 264.4
   * - ``ff_1v98``
     - 121
     - 172
     - 198.3
     - 117
     - 166
     - 188.7

Both delay rows are met at every corner on the R and C netlist. The slowest figure is
``delay_pos`` at ss_1v62, 396.3 ps, which is 3.7 ps (0.9%) under its row. Wire resistance adds
38.5 ps there to the 357.8 ps of the C netlist, and the schematic gives 250.6 ps. No corner
exceeds 400 ps, so the sizing is unchanged. The margin is small, so the cost of a mend was
measured for the case that a later change needs one. A wider tail is the cheapest lever in energy
for each picosecond, and it changes neither the box nor any other device.

.. list-table:: Tail width against delay and energy on the R and C netlist
   :header-rows: 1

   * - Tail fingers × w (µm)
     - ``delay_pos`` at ss_1v62 (ps)
     - ``delay_neg`` at ss_1v62 (ps)
     - ``energy`` at tt_1v98 (fJ)
   * - 2 × 1.0 (the hand sizing)
     - 396.3
     - 362.4
     - 342.6
   * - 2 × 1.2
     - 385.1
     - 351.8
     - 348.5
   * - 2 × 1.3
     - 381.6
     - 348.3
     - 351.2
   * - 2 × 1.4
     - 378.1
     - 344.7
     - 354.0
   * - 2 × 1.5
     - 376.0
     - 342.6
     - 356.4
   * - 3 × 1.0
     - 382.1
     - 344.8
     - 362.2
   * - 4 × 1.0
     - 365.5
     - 332.9
     - 372.1
   * - 1 × 0.42 (the fault ``tail_minimum``)
     - 817.1
     - 730.4
     - 305.1

Each sizing of this table is a copy of ``designs/sense_amp.toml`` with the tail changed, drawn by
the layout generator of commit 91290ab, which this change leaves as it was, and extracted by
``signoff extract`` with R and C. Its delay and
energy benches were run through ``parma.sim`` with KLU and mismatch off. Every sizing keeps the
box of 6.39 µm by 19.04 µm, except the single 0.42 µm finger (6.39 µm by 18.58 µm). Two fingers of
1.2 µm would buy 11.2 ps for 5.9 fJ.

.. list-table:: Energy (fJ) and balance (mV)
   :header-rows: 1

   * - Corner
     - ``energy`` schematic
     - ``energy`` C
     - ``energy`` R and C
     - ``balance`` C
     - ``balance`` R and C
   * - ``tt_1v62``
     - 146.4
     - 207.0
     - 206.8
     - −1.6
     - +1.1
   * - ``tt_1v98``
     - 241.2
     - 342.0
     - 342.6
     - −1.3
     - +1.2
   * - ``ss_1v62``
     - not held
     - not held
     - not held
     - +0.6
     - +2.4
   * - ``ss_1v98``
     - not held
     - not held
     - not held
     - −1.3
     - +1.6
   * - ``ff_1v62``
     - not held
     - not held
     - not held
     - −1.3
     - +0.5
   * - ``ff_1v98``
     - not held
     - not held
     - not held
     - −1.5
     - +0.9

The energy at tt_1v98 is over its row, and wire resistance barely moves it. The cell is
121.7 µm² against a row of 60 µm² (6.39 µm by 19.04 µm). Both stand on ``signoff/pending``. DRC
in the kit's KLayout deck and in Magic, LVS and the extraction pass in the same run. Wire
resistance moves the nominal trip point by +1.8 mV to +2.9 mV, which the ``balance`` row still
holds. The wiring of ``qa`` and ``qb`` is 7.35 fF and 7.39 fF, with 2.90 fF between them, and the
common source ``s`` carries 6.24 fF, the same in both netlists (``parma wiring`` on the netlist
of ``make pex`` on commit d0f76e9 and on Magic's C netlist of the same layout, extracted on
commit 91290ab).

The offset weight of a matched device is the shift of the trip point for a 20 mV shift of its
gate, with mismatch off. It is deterministic in both views, so it shows what extraction does to
the offset, where two unpaired sigmas of 40 samples cannot. The figures below are from
``make weights`` on commit d0f76e9 for the schematic and the R and C netlist, and from
``make weights`` on commit 80a4bc5 for the C netlist of the same layout, with the trip point
bisected to 0.02 mV at a reltol of 1e-7 on the balance bench's circuit. The gates of a device are
moved 20 mV below their net, so a positive weight means that the device pulls the trip point up.
The schematic figures of the two runs differ by at most one bisection step.

.. list-table:: Offset weights (mV for 20 mV)
   :header-rows: 1

   * - Device
     - tt_1v62 schematic
     - tt_1v62 C
     - tt_1v62 R and C
     - tt_1v98 schematic
     - tt_1v98 C
     - tt_1v98 R and C
   * - ``input_a``
     - +20.00
     - +20.00
     - +20.00
     - +20.00
     - +20.00
     - +20.00
   * - ``input_b``
     - −20.00
     - −19.90
     - −20.02
     - −20.00
     - −19.88
     - −20.10
   * - ``latch_na``
     - +39.94
     - +38.93
     - +40.31
     - +40.33
     - +40.80
     - +42.79
   * - ``latch_nb``
     - −32.50
     - −32.58
     - −33.40
     - −33.79
     - −34.88
     - −36.19
   * - ``latch_pa``
     - +0.63
     - +0.74
     - +0.78
     - +1.06
     - +1.33
     - +1.41
   * - ``latch_pb``
     - −0.65
     - −0.74
     - −0.78
     - −1.07
     - −1.31
     - −1.41

The input weights of all three views agree within 0.6%. On the R and C netlist the latch NMOS
weights are 0.9% to 7.1% above the schematic's, within the 10% target of the second layout, where
the C netlist gave at most 3.2%. The PMOS latch weights are 21% to 33% higher with R and C, on
figures of about 1 mV. A latch NMOS device weighs about twice an input device at this common mode.
The two latch NMOS weights differ by about 7 mV because BLB is held at VDD − 25 mV, so the common
mode of BL moves with the sign of the trip-point shift. With no shift the trip point reads
+0.01 mV on the schematic, −1.55 mV and −2.08 mV on the C netlist and −0.48 mV and +0.21 mV on the
R and C netlist at tt_1v62 and tt_1v98, where the ``balance`` bench gave +1.1 mV and +1.2 mV in the
sign-off run above. The bench runs at the default reltol of 1e-3 with two EN cycles a step, and
the weights deck at 1e-7 with one transient a step, and the difference has not been split
between the two.

The offset rows were judged in the same sign-off run, with 40 mismatch samples (seeds 1 to 40)
at each corner on the R and C netlist. The limit of both sigma rows is 12 mV, and the stretch row
``offset_3sigma`` asks for the mean ± 3σ within ±36 mV.

.. list-table:: Offset over 40 samples
   :header-rows: 1

   * - Corner
     - Row
     - σ (mV)
     - Mean (mV)
     - Mean ± 3σ (mV)
   * - ``tt_1v62``
     - ``offset_sigma``
     - 13.35
     - +3.02
     - −37.0 to +43.1
   * - ``tt_1v98``
     - ``offset_sigma``
     - 14.35
     - +4.27
     - −38.8 to +47.3
   * - ``ss_1v62``
     - ``offset_sigma_extremes``
     - 13.64
     - +0.96
     - −40.0 to +41.9
   * - ``ss_1v98``
     - ``offset_sigma_extremes``
     - 13.80
     - +3.66
     - −37.7 to +45.1
   * - ``ff_1v62``
     - ``offset_sigma_extremes``
     - 13.97
     - +3.61
     - −38.3 to +45.5
   * - ``ff_1v98``
     - ``offset_sigma_extremes``
     - 14.78
     - +4.52
     - −39.8 to +48.9

Both sigma rows are missed at every corner and stand on ``signoff/pending``. ``make mc`` on
commit d0f76e9 (``doc/montecarlo.rst``, with only documentation changed in the tree) gives
13.18 mV at tt_1v62 and 14.16 mV at tt_1v98 from 500 samples on the R and C netlist, against
13.20 mV and 14.16 mV on the C netlist (``make mc`` on commit be392e8), so wire resistance leaves
the sigma as it was. It moves the mean from −0.08 mV and −0.34 mV to +0.81 mV (95% bounds −0.35
to +1.97 mV) and +1.84 mV (+0.60 to +3.09 mV), in the direction of the ``balance`` figure. The
hand sizing misses the row by about 10% to 18%.

An offset run costs more with R. In the sign-off run above, on two cores of a machine whose other
cores ran other jobs, the 240 runs took 4.8 s on average from deck to log (0.12 s a step over
40 steps on average), and 105 of them took over 5 s, at most 9.6 s at 57 steps. The same run on
commit 5153be4, with the other cores idle, gave the same offsets at 4.8 s on average, with 95
runs over 5 s and at most 8.1 s. The 1000 runs of ``make mc`` took 4.9 s of a core on average and at most 8.9 s. The plan
allows 5 s a run, and its remedy, a fine step of up to 0.5 mV, is left to the rework of the
offset bench for the read after idle, which changes the cost of every decision.

The delay bench takes its first decision (``delay_pos``) after a precharge that has settled
completely, as after an idle period, and its second after 5 ns of precharge. The first is the
slower of the two in the schematic as well, so the difference is one of history, not of sign.

Cost of sign-off
----------------

``.ci/run`` must end within 60 minutes on two cores for the whole release, which adds the
StrongArm latch, the kickback and pattern benches and every fault to what runs today. The budget is
counted in ngspice runs, because sign-off starts one for each corner and each mismatch sample,
every run uses one thread, and the runs share the two cores. The clean-clone run of ``.ci/run`` on
commit d0f76e9, pinned to two cores, took these times:

.. list-table::
   :header-rows: 1

   * - Stage
     - Time (s)
   * - install of the Python packages
     - 28
   * - unit tests
     - 94
   * - netlists, layout and ``make pex``
     - 2
   * - equation study
     - 114
   * - sign-off: DRC, LVS and extraction
     - 6
   * - sign-off: the specification (240 offset runs, 6 delay, 2 energy, 6 balance)
     - 610
   * - sign-off: the faults ``outputs_shorted``, ``guard_ring_removed`` and ``tail_minimum``
     - 18
   * - in all
     - 866

The table below builds the release from the cost of one run of each kind. The offset, delay,
energy and balance runs cost what they cost in that sign-off run. The pattern bench is not
written yet, so its cost is that of ``tests/cases/pattern_standin.sp``, sixteen amplifiers
deciding sixteen times at 100 MHz with their EN driver and loads, which ``parma time`` ran in
30 s to 33 s of a core on the netlist of ``make pex`` (tt_1v98, pinned to one core, against 60 s
on Magic's netlist and 13 s on the C netlist, all with KLU, on copies of the netlists of the
layout of commit 91290ab). The stand-in has no array, so its cost is
doubled in the table for the 64 cells of the 8×8 array, their precharge and the write drivers. The
StrongArm latch is taken to cost what the sense amplifier costs, run for run, and the kickback
bench, two 16-row columns with one amplifier, to cost twice a balance run.

.. list-table::
   :header-rows: 1

   * - Stage
     - Runs
     - Core minutes
     - Minutes on two cores
   * - install, unit tests, netlists, layouts and extraction, both cells
     - 
     - 
     - 4.1 (twice today's)
   * - equation study, both topologies
     - 2 × 24 points
     - 7.6
     - 3.8
   * - DRC, LVS and extraction, both cells
     - 
     - 0.2
     - 0.2
   * - offset rows, both cells
     - 480 at 4.8 s
     - 38.4
     - 19.2
   * - delay, energy and balance, both cells
     - 12 at 2.0 s, 4 at 4.8 s, 12 at 4.3 s
     - 1.6
     - 0.8
   * - kickback, both cells
     - 12 at 8.6 s
     - 1.7
     - 0.9
   * - pattern, both cells
     - 12 at 66 s
     - 13.2
     - 6.6
   * - faults, both cells, one run at a time: the quarter-width fault (80 offset runs each),
       ``tail_minimum`` (6 delay runs and a rebuild each), the equation study of the beta swap,
       ``outputs_shorted``, ``guard_ring_removed`` and the picker test
     - 2 × (80 at 4.8 s, 6 at 2.0 s, 24 study points at 9.5 s, 30 s of LVS, ring check and
       test)
     - 21.8
     - 21.8
   * - in all
     - 
     - 
     - 57.4

The faults are counted at one core, because sign-off starts the nested run of each fault with one
job (``-j 1``).
A fault that names a row of the specification reuses the clean run of the whole sign-off, so it
costs only its own runs there. Run alone (``signoff run --only faults``), the same check first
runs the whole specification on a clean copy at one job, and took 1375 s on the working tree
before commit d0f76e9, with the configuration of that commit.

The release closes at about 57 minutes only with the pattern bench run as the offset bench runs,
with a tolerance of 3e-5 and steps of at most 100 ps. With the 5 ps steps of the delay bench the
stand-in took 335 s with KLU (687 s without), and the pattern would need 67 core minutes alone.
The offset rows are the largest stage, so the coarser fine step that the plan allows (0.5 mV) is
the first saving when a stage outgrows its line. Every CI run prints its stage times, which this
table is checked against.
