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

Every bench is run by ``signoff`` on the extracted netlist, at the corners of its rows. The
supplies, the EN driver and the output loads are written once, in ``benches/fixture.sp``, which
every bench includes and ``parma.estimates`` reads. Each output drives 10 fF. EN comes from two
inverters on their own supply, as from the array's timing chain, and their charge is counted in
the energy, because an ideal source on EN would give back on the falling edge the charge it drew
on the rising edge. The inverters are driven by a pulse with 50 ps edges. This driver stays until
the timing chain of the 8x8 array gives the edge that the amplifier sees.

The common source and the drains of the input pair are never precharged. At rest, with EN low,
they charge through the input and latch NMOS devices to their DC values. A decision pulls them
down, and after 5 ns of EN low they are still 264 mV to 297 mV under those values in the sign-off
run of the results below, so a read that follows another finds a different circuit from a read
after an idle period.
Every bench that decides at a split runs both reads and prints a figure for each.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
   * - ``offset``
     - One mismatch sample a run. BLB at VDD − 25 mV and BL above it by a split, which is set with
       ``alter`` so that the sample's thresholds are kept. The trip point is bisected from
       ±160 mV to a bracket of 0.16 mV, first for the read after idle, in which every decision is
       one EN cycle from the operating point, and then for the back-to-back read, in which every
       decision is the second of two EN cycles at the same split. The figure is the middle of the
       last bracket. A trip point outside ±160 mV, or an output that has not decided at the end of
       a decision, prints no offset, and the run fails. The shift of the common source from its
       operating point, as the deciding clock edge starts, is printed for both reads.
     - ``offset_mv`` (after idle, the figure of the sign-off rows), ``offset_b2b_mv``,
       ``rest_cs_mv``, ``b2b_cs_mv``, ``offset_steps``
   * - ``delay``
     - Two transients of two EN cycles each. The first starts with BL at VDD and BLB at
       VDD − 50 mV, and the second with the reverse, and each turns the split over for its second
       cycle. The bitlines change while EN is low. The delay is taken from EN at VDD/2 to the
       rising output at VDD/2.
     - ``delay_pos_ps`` and ``delay_neg_ps``, each printed after idle and back to back;
       ``en_rise_ps``, ``en_fall_ps``
   * - ``energy``
     - EN at 100 MHz, with a split of 50 mV that changes sign in every cycle while EN is low. The
       charge drawn from VDD and from the supply of the EN inverters over eight whole cycles,
       after a first cycle that settles the latch, is multiplied by VDD and divided by eight.
     - ``energy_fj``
   * - ``balance``
     - BLB at VDD − 25 mV and BL above it by a split, with mismatch off. The trip point is bisected
       between −40 mV and +40 mV to 0.1 mV for the read after idle and then for the back-to-back
       read, as in ``offset``.
     - ``balance_mv``, printed after idle and back to back

A figure printed twice is judged by sign-off at both values, so each delay row and the
``balance`` row hold the worse of the two reads. The offset rows take one figure a sample and hold
the read after idle, which gave the larger sigma (see the results). The energy row is defined at
100 MHz, which is back to back.

.. list-table:: EN timing of the benches
   :header-rows: 1

   * - Bench
     - First rising edge of the pulse
     - EN high
     - EN low between cycles
     - Transients
   * - ``offset``
     - 0.1 ns
     - 2.5 ns
     - 5 ns
     - 2.5 ns after idle, 10 ns back to back, read at the end
   * - ``delay``
     - 1 ns
     - 5 ns
     - 5 ns
     - 16 ns, two of them
   * - ``energy``
     - 1 ns
     - 5 ns
     - 5 ns
     - 91 ns
   * - ``balance``
     - 0.5 ns
     - 2.5 ns
     - 5 ns
     - 2.9 ns after idle, 10.4 ns back to back, read at the end

The edge of EN itself, between 10% and 90% of VDD, is printed by the delay bench at every corner.

The ``balance`` figure shows a systematic offset, such as one from unequal loads on the latch
nodes, which the sigma rows cannot see. The row ``balance`` of the project's own configuration
holds it within ±6.6 mV, which is what the 36 mV of ``offset_3sigma`` leaves after three times the
optimiser's sigma target of 9.8 mV. A trip point outside ±40 mV prints no figure, and the run
fails. The kickback and pattern benches come with later parts of the project.

Every decision of the offset and balance benches starts from the operating point, so none
remembers another, and the trip point can be bisected. The offset bench runs every transient with
reltol = 3e-5 and steps of at most 100 ps. With the default reltol of 1e-3 the truncation error
allowed on the latch nodes moved single trip points by up to 3.5 mV, and 20 ps steps at that
reltol by up to 1.75 mV. With the chosen settings, 18 runs of the extracted netlist (four mismatch
samples at five corners) gave 17 trip points equal to those of runs at 2 ps steps and a reltol of
1e-4 or 1e-5, and one 0.25 mV off. ``tests/test_offset.py`` and ``tests/test_balance.py`` hold
the two states on a behavioural stand-in whose trip point falls after an EN cycle
(``tests/cases/idle_memory_latch.spice``), and ``tests/test_offset.py`` holds the common source of
the read after idle within 10 mV of its DC value as the deciding edge starts, with mismatch off.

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

The figures on the R and C netlist are from the sign-off run of ``.ci/run`` on commit a19c232 in a
clean clone, on two cores, on the netlist of ``make pex``. The schematic figures are from
``signoff sim signoff/sense_amp.toml delay --schematic`` and ``... balance --schematic`` on the
same commit. The energy figures of the schematic and of the C netlist are from ``signoff sim`` of the
energy bench on commit d0f76e9, the latter on a copy of ``signoff/sense_amp.toml`` without
``parasitics`` and ``extracted``, which simulates Magic's C-only extraction of the same layout. The limits are 400 ps for each delay,
250 fJ for the energy at the typical corners, and ±6.6 mV for the balance.

.. list-table:: Delay (ps)
   :header-rows: 1

   * - Corner
     - Schematic, after idle
     - Schematic, back to back
     - ``delay_pos`` R and C, after idle
     - ``delay_pos`` R and C, back to back
     - ``delay_neg`` R and C, after idle
     - ``delay_neg`` R and C, back to back
   * - ``tt_1v62``
     - 208.1
     - 197.1
     - 332.6
     - 309.2
     - 334.4
     - 309.7
   * - ``tt_1v98``
     - 138.2
     - 133.2
     - 227.0
     - 214.9
     - 227.2
     - 214.5
   * - ``ss_1v62``
     - 250.6
     - 235.5
     - 396.3
     - 361.8
     - 398.7
     - 362.4
   * - ``ss_1v98``
     - 160.7
     - 154.3
     - 262.5
     - 246.6
     - 262.9
     - 246.3
   * - ``ff_1v62``
     - 174.4
     - 166.7
     - 280.3
     - 264.1
     - 281.7
     - 264.4
   * - ``ff_1v98``
     - 120.6
     - 116.9
     - 198.3
     - 189.2
     - 198.4
     - 188.7

Both delay rows are met at every corner on the R and C netlist. The read after idle is the slower
at every corner, by 4.8% to 10.0%, because the tail must first pull the common source and the
input-pair drains down from their DC values. The slowest figure is ``delay_neg`` after idle at
ss_1v62, 398.7 ps, which is 1.3 ps (0.3%) under its row, and ``delay_pos`` after idle reads
396.3 ps there. The schematic, which is its own mirror image, gives the same delay for both signs
in each read, so the 2.4 ps between the two signs at ss_1v62 comes from the wiring. The wiring
adds 148.0 ps (59%) there to the schematic's 250.6 ps. No corner
exceeds 400 ps, so the sizing is unchanged. The margin is small, so the cost of a mend was
measured for the case that a later change needs one. A wider tail is the cheapest lever in energy
for each picosecond, and it changes neither the box nor any other device.

The EN edge that the driver gives, from 10% to 90% of VDD, takes 37.5 ps (ff_1v98) to 57.0 ps
(ss_1v62) rising and 26.5 ps to 40.7 ps falling on the R and C netlist, and 45.6 ps and 32.8 ps
at ss_1v62 on the schematic, as the delay bench prints them. Every bench has the same driver and
load on EN, so every bench sees this edge.

.. list-table:: Tail width against delay and energy on the R and C netlist
   :header-rows: 1

   * - Tail fingers × w (µm)
     - ``delay_pos`` at ss_1v62 (ps)
     - ``delay_neg`` back to back at ss_1v62 (ps)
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
energy benches, as they were on that commit, were run through ``parma.sim`` with KLU and mismatch
off. The delay bench of that commit took ``delay_pos`` after idle and ``delay_neg`` back to back. Every sizing keeps the
box of 6.39 µm by 19.04 µm, except the single 0.42 µm finger (6.39 µm by 18.58 µm). Two fingers of
1.2 µm would buy 11.2 ps for 5.9 fJ.

.. list-table:: Energy (fJ) and balance (mV)
   :header-rows: 1

   * - Corner
     - ``energy`` schematic
     - ``energy`` C
     - ``energy`` R and C
     - ``balance`` R and C, after idle
     - ``balance`` R and C, back to back
   * - ``tt_1v62``
     - 146.4
     - 207.0
     - 206.8
     - −0.51
     - +1.05
   * - ``tt_1v98``
     - 241.2
     - 342.0
     - 342.6
     - +0.20
     - +1.21
   * - ``ss_1v62``
     - not held
     - not held
     - not held
     - −0.59
     - +2.38
   * - ``ss_1v98``
     - not held
     - not held
     - not held
     - +0.12
     - −0.35
   * - ``ff_1v62``
     - not held
     - not held
     - not held
     - −0.43
     - +0.51
   * - ``ff_1v98``
     - not held
     - not held
     - not held
     - +0.66
     - +1.21

The energy at tt_1v98 is over its row, and wire resistance barely moves it. The cell is
121.7 µm² against a row of 60 µm² (6.39 µm by 19.04 µm). Both stand on ``signoff/pending``. DRC
in the kit's KLayout deck and in Magic, LVS and the extraction pass in the same run. The nominal
trip point lies within −0.59 mV to +0.66 mV after idle and −0.35 mV to +2.38 mV back to back,
which the ``balance`` row holds, and the schematic's lies within ±0.12 mV in both reads. The wiring of ``qa`` and ``qb`` is 7.35 fF and 7.39 fF, with 2.90 fF between them, and the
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
R and C netlist at tt_1v62 and tt_1v98. The ``balance`` bench of the sign-off run above gives
−0.51 mV and +0.20 mV there for the read after idle and +1.05 mV and +1.21 mV back to back. The
weights deck decides every split from the operating point, as the read after idle does, and the
two agree within 0.03 mV although the bench runs at the default reltol of 1e-3 and the deck at
1e-7.

The offset rows were judged in the same sign-off run, with 40 mismatch samples (seeds 1 to 40)
at each corner on the R and C netlist, each a read after idle. The limit of both sigma rows is
12 mV, and the stretch row ``offset_3sigma`` asks for the mean ± 3σ within ±36 mV. The sigma of
the back-to-back offsets that the same runs print is given beside it.

.. list-table:: Offset over 40 samples
   :header-rows: 1

   * - Corner
     - Row
     - σ after idle (mV)
     - Mean after idle (mV)
     - Mean ± 3σ after idle (mV)
     - σ back to back (mV)
   * - ``tt_1v62``
     - ``offset_sigma``
     - 14.84
     - +3.12
     - −41.4 to +47.6
     - 13.17
   * - ``tt_1v98``
     - ``offset_sigma``
     - 16.07
     - +4.13
     - −44.1 to +52.3
     - 14.27
   * - ``ss_1v62``
     - ``offset_sigma_extremes``
     - 14.26
     - +2.95
     - −39.8 to +45.7
     - 13.14
   * - ``ss_1v98``
     - ``offset_sigma_extremes``
     - 15.52
     - +3.85
     - −42.7 to +50.4
     - 13.66
   * - ``ff_1v62``
     - ``offset_sigma_extremes``
     - 15.34
     - +3.32
     - −42.7 to +49.3
     - 13.97
   * - ``ff_1v98``
     - ``offset_sigma_extremes``
     - 16.45
     - +4.35
     - −45.0 to +53.7
     - 14.78

Both sigma rows are missed at every corner and stand on ``signoff/pending``. The back-to-back
sigmas, 13.14 mV to 14.78 mV, are close to what the bench of commit d0f76e9 signed off (13.35 mV
to 14.78 mV), whose decisions also followed an EN cycle. The read after idle adds 9% to 14% to
the sigma, and the hand sizing misses the rows by 19% to 37%. ``make mc`` on commit 4a6185f
(``doc/montecarlo.rst``) gives from 500 samples on the R and C netlist:

.. list-table:: Offset of the two reads over 500 samples (mV)
   :header-rows: 1

   * - Corner
     - σ after idle (95% bounds)
     - σ back to back
     - Ratio of σ
     - Slope
     - Mean after idle
     - Mean back to back
   * - ``tt_1v62``
     - 14.70 (13.84 to 15.67)
     - 13.19
     - 1.114
     - 1.111
     - +0.63
     - +1.47
   * - ``tt_1v98``
     - 15.93 (15.00 to 16.99)
     - 14.19
     - 1.123
     - 1.121
     - +1.40
     - +1.97

The slope is that of the offset after idle against the back-to-back offset of the same sample.
The bench of commit d0f76e9 gave 13.18 mV and 14.16 mV in ``make mc`` on that commit, within
0.03 mV of the back-to-back figures above, although the first of its two EN cycles ran at the
split of the step before. The split of the preceding read therefore does not matter, and the
state of the common source and the input-pair drains does. As the deciding clock edge starts,
the common source sits 0.07 mV to 0.10 mV from its operating point in the read after idle and
264 mV to 297 mV below it back to back, over the 240 runs of the sign-off run above.

An offset run takes 26 decisions, 13 for each read. In the sign-off run above the 240 runs took
2.38 s on average from deck to log and at most 4.72 s, and in ``make mc`` 2.46 s of a core on
average and at most 3.97 s. The plan allows 5 s a run, so the resolution stays at 0.16 mV.

Cost of sign-off
----------------

``.ci/run`` must end within 60 minutes on two cores for the whole release, which adds the
StrongArm latch, the kickback and pattern benches and every fault to what runs today. The budget is
counted in ngspice runs, because sign-off starts one for each corner and each mismatch sample,
every run uses one thread, and the runs share the two cores. The clean-clone run of ``.ci/run`` on
commit a19c232, pinned to two cores, took these times:

.. list-table::
   :header-rows: 1

   * - Stage
     - Time (s)
   * - install of the Python packages
     - 28
   * - unit tests
     - 91
   * - netlists, layout and ``make pex``
     - 3
   * - equation study
     - 98
   * - sign-off: DRC, LVS and extraction
     - 6
   * - sign-off: the specification (240 offset runs, 6 delay, 2 energy, 6 balance)
     - 336
   * - sign-off: the faults ``outputs_shorted``, ``guard_ring_removed`` and ``tail_minimum``
     - 31
   * - in all
     - 588

The table below builds the release from the cost of one run of each kind. The offset, delay,
energy and balance runs cost what they took from deck to log in that sign-off run, with two runs
sharing the two cores: 2.4 s, 5.1 s, 7.9 s and 5.7 s on average. The pattern bench is not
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
     - 6.5
     - 3.3
   * - DRC, LVS and extraction, both cells
     - 
     - 0.2
     - 0.2
   * - offset rows, both cells
     - 480 at 2.4 s
     - 19.2
     - 9.6
   * - delay, energy and balance, both cells
     - 12 at 5.1 s, 4 at 7.9 s, 12 at 5.7 s
     - 2.7
     - 1.3
   * - kickback, both cells
     - 12 at 11.4 s
     - 2.3
     - 1.1
   * - pattern, both cells
     - 12 at 66 s
     - 13.2
     - 6.6
   * - faults, both cells, one run at a time: the quarter-width fault (80 offset runs each),
       ``tail_minimum`` (6 delay runs and a rebuild each), the equation study of the beta swap,
       ``outputs_shorted``, ``guard_ring_removed`` and the picker test
     - 2 × (80 at 2.4 s, 6 at 5.1 s, 24 study points at 9.5 s, 30 s of LVS, ring check and
       test)
     - 16.0
     - 16.0
   * - in all
     - 
     - 
     - 42.2

The faults are counted at one core, because sign-off starts the nested run of each fault with one
job (``-j 1``).
A fault that names a row of the specification reuses the clean run of the whole sign-off, so it
costs only its own runs there. Run alone (``signoff run --only faults``), the same check first
runs the whole specification on a clean copy at one job, and took 1375 s on the working tree
before commit d0f76e9, with the configuration of that commit.

The release closes at about 42 minutes with the pattern bench run as the offset bench runs, with a
tolerance of 3e-5 and steps of at most 100 ps. With the 5 ps steps of the delay bench the stand-in
took 335 s with KLU (687 s without), and the pattern would need 67 core minutes alone. The faults
are now the largest stage, and the equation study of the beta swap takes nearly half of it. Every CI run
prints its stage times, which this table is checked against.
