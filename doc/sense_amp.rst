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

The length of the latch NMOS devices sets the regeneration speed. The finger was chosen on the
first layout, which is no longer drawn. There the wiring of the latch nodes added about 110 ps at
ss_1v62, mostly through the capacitance between ``qa`` and ``qb``, which cost about 27 ps for each
fF. Two fingers of 2.04/0.25 µm, with the same gate area and 7.1 mV of sigma, gave 414 ps at
ss_1v62 in ``signoff sim`` of the delay bench on the extracted first layout, so the shorter and
wider finger was taken. The gate area of both NMOS pairs also sets most of the energy, because the
common source and the series nodes under it are charged again in every precharge. The energy row
is not met on this sizing.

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
     - Sense enable. High evaluates and low precharges. The delay rows hold for an EN edge at the
       pin no slower than the benches' driver gives (59.7 ps from 10% to 90% at ss_1v62, in the
       results below). A slower edge adds to the delay: one ``sky130_fd_sc_hd__inv_4`` driving the
       EN pins of eight amplifiers fails the 400 ps rows at ss_1v62. EN must stay low for 5 ns
       before each read, as in every bench. With 2.5 ns at 100 MHz, a read that follows a decision
       of the other sign comes out wrong at ss_1v62.
   * - ``OUT``
     - output
     - High when BL is above BLB at the rising edge of EN. Valid from the specified delay after EN
       rises until EN falls. Falls to low during the precharge, after its latch node has been
       recharged, not at the falling edge of EN.
   * - ``OUTB``
     - output
     - High when BLB is above BL at the rising edge of EN. Valid in the same window as OUT. Falls
       to low during the precharge, after its latch node has been recharged, not at the falling
       edge of EN.
   * - ``VDD``
     - supply
     - 1.62 V to 1.98 V.
   * - ``VSS``
     - supply
     - Ground.

Note that OUT and OUTB are not held. While EN is low, the latch nodes are precharged to VDD and
the inverters drive both outputs low, so the outputs must be sampled before EN falls. The output
that was high stays high for part of the precharge. The cases of the EN row that use another
driver or a shorter precharge, and the kickback miss stated under the testbenches, come from
ngspice decks that the project does not keep, run on the R and C netlist of ``make pex`` on
commit 120a04b. The message of commit 4e9eb2f gives their figures.

Layout
------

``make layout`` draws the cell. Magic's device generators draw each finger as a GDS cell with no
gate contact, and ``parma/layout/cell.py`` places the fingers in rows and draws the gate contacts
and all wiring itself on poly, li1, met1 and met2. The pins are labelled on a via of their met2
column in the top cell, and the rails on the met1 of the rings. The whole cell is the mirror image
of itself about its vertical centre line with every A device and net exchanged for its B partner,
apart from the two places where ``qa`` and ``qb`` cross, which are described below.

.. list-table:: Rows, bottom to top
   :header-rows: 1

   * - Row
     - Order, left to right
   * - D, lower matched NMOS row
     - dummy | ``qb``, ``latch_nb``, ``xb``, ``input_b``, ``s``, ``input_a``, ``xa``, ``latch_na``,
       ``qa`` | dummy
   * - U, upper matched NMOS row
     - dummy | ``qa``, ``latch_na``, ``xa``, ``input_a``, ``s``, ``input_b``, ``xb``, ``latch_nb``,
       ``qb`` | dummy
   * - T, tail and NMOS buffers
     - ``buffer_na`` (``OUT``, VSS) | tail (VSS, ``s``, VSS) | ``buffer_nb`` (VSS, ``OUTB``)
   * - R, precharge and PMOS buffers
     - ``buffer_pa`` | ``qa``, ``precharge_a``, VDD, ``precharge_b``, ``qb`` | ``buffer_pb``
   * - P, lower latch PMOS row
     - dummy | ``qa``, ``latch_pa``, VDD, ``latch_pb``, ``qb`` | dummy
   * - Q, upper latch PMOS row
     - dummy | ``qb``, ``latch_pb``, VDD, ``latch_pa``, ``qa`` | dummy

Each matched group is two rows of continuous diffusion, the lower the A and B exchange of the
upper, so that A sits top left and bottom right and the group is common centroid. Each latch NMOS
finger shares its diffusion with the input finger in series with it, so both take one finger
width. Every dummy has its own diffusion, with every terminal on its rail. The P+ guard ring on
VSS surrounds rows D, U and T, and the N+ ring on VDD surrounds rows R, P and Q in the n-well. The
top side of the P+ ring and the bottom side of the N+ ring are two tap strips 0.31 µm apart, each
with its own li1 and met1, and every net that leaves a ring crosses it on met2.

The cross-couple at each end of a group uses no metal. The upper row's outer latch gate runs down
the gap between the rows on poly to a contact over the end of the lower row, whose end contact
rises to it on li1. The upper row's end contact comes down on li1, across that poly, to the contact
of the lower row's outer latch gate. Each latch node then has one piece at each end of the group,
high on one side and low on the other, and the two pieces are joined on three met1 tracks in the
gap. The net that runs from high on the left to low on the right drops to the middle track and
back on two met2 columns, and the other net crosses that track on a met2 column at the centre
line. ``qa`` takes the two columns in the NMOS gap and ``qb`` in the PMOS gap. ``s`` joins the
middle contacts of rows D and U on two li1 branches 0.3 µm either side of the centre line, so that
the centre column of the crossing stands over bare field. ``qa`` and ``qb`` rise from the ends of
row U to the ends of row P on one met2 column each, at ±1.22 µm, and take the buffer gates on the
way. The precharge drains and VDD rise from row R to row P on li1. EN has two mirrored columns at
±0.41 µm from the tail's gate bar to the precharge gate bar, so that its edge couples alike into
both latch nodes, which it reaches as they are released. On a working tree where the coupling of
EN to ``qa`` and ``qb`` differed by 0.07 fF, making the two equal in a copy of its C netlist moved
the nominal trip point by 6.4 mV at tt_1v62.

``parma area`` returns the bounding box of a sizing from the same code without drawing, which the
optimiser will use as its area estimate. ``tests/test_layout.py`` holds it equal to the drawn box
on the hand sizing and on ``tests/cases/least_layout.toml``. The generator draws the input, latch
NMOS and latch PMOS pairs with two fingers a device only, one in each row of its group, and refuses
other counts and an input finger of another width than its latch finger.

Extraction cannot see a missing guard ring, so ``make check-ring`` reads the built GDS and checks
that a closed loop of P+ tap, li1 and met1, labelled VSS and outside the n-well, surrounds every
finger of the input and latch NMOS pairs. Each device instance carries its design device name as
GDS property 1, which is how the check finds the matched fingers. The fault ``guard_ring_removed``
draws one side of the ring only, and the check must report it.

The figures of the second layout below are from the sign-off run of ``make signoff`` on commit
2f25de4, with the schematic figures from ``signoff sim signoff/sense_amp.toml delay balance energy
--schematic``, the weights from ``make weights`` and the wiring from ``parma wiring`` on Magic's
netlist of that run, all on the same commit. The first layout's figures are those this page gave
for it: the sign-off run of ``.ci/run`` on commit a19c232 for the area, delay, energy and balance,
``parma area`` on commit 91290ab for the least sizing, and ``parma wiring`` and ``make weights``
on commit d0f76e9 for the wiring and the weights.

.. list-table:: Second layout against its targets
   :header-rows: 1

   * - Figure
     - First layout
     - Second layout
     - Target
   * - hand sizing, drawn
     - 121.7 µm²
     - 96.07 µm² (5.72 × 16.80 µm)
     - at most 60 µm², aim 50 µm²
   * - least sizing that the generator draws, with its wiring
     - 62.6 µm² (one finger a device)
     - 57.97 µm² (5.42 × 10.70 µm)
     - at most 30 µm²
   * - wiring of ``qa`` and ``qb``
     - 7.35 fF, 7.39 fF
     - 6.62 fF, 6.76 fF
     - at most 3 fF each
   * - coupling between ``qa`` and ``qb``
     - 2.90 fF
     - 1.77 fF
     - at most 0.8 fF
   * - wiring of ``s``
     - 6.24 fF
     - 2.06 fF
     - at most 2 fF
   * - energy at tt_1v98, extracted less schematic
     - +101 fJ
     - +79.6 fJ (299.3 against 219.7); +79.8 fJ (321.0 against 241.2) on the bench that counted the
       EN inverters' supply
     - at most +25 fJ
   * - ``delay_pos`` after idle at ss_1v62, extracted against schematic
     - +58%
     - +47.0% (368.3 ps against 250.6 ps)
     - at most +20%
   * - offset weight of each input and latch NMOS device, extracted against schematic
     - within 7.1%
     - within 9.6% (2.6% to 9.6% low on the latch NMOS devices)
     - within 10%
   * - offset weight of each latch PMOS device, extracted against schematic
     - 21% to 33% high
     - 13% to 29% low
     - within 10%
   * - ``balance`` after idle, back to back
     - −0.59 to +0.66 mV, −0.35 to +2.38 mV
     - +1.37 to +1.52 mV, −1.99 to −0.20 mV
     - within ±6.6 mV, aim ±1.6 mV

The area, the wiring of the latch nodes, their coupling, the wiring of ``s`` by 0.06 fF, the
energy and delay rises, the PMOS weights and the aim of the ``balance`` row back to back at
ss_1v62 are missed. The latch PMOS devices weigh about 1 mV for 20 mV against 20 mV to 40 mV for
the NMOS devices, so their ratio moves the offset by well under 1%.

Where the area goes is known. The diffusion of the hand sizing is 8.62 µm tall in its six rows,
and the two rings and their tap strips add 1.47 µm. Each cross-couple gap is 1.42 µm (NMOS) and
1.46 µm (PMOS) tall, because the poly that carries the upper gate, the contact of the lower gate
and the contact over the lower row's end stand one above the other. The bands of gate contacts
above and below the rows take the rest. The three attempts at the area, all on the second layout:

.. list-table:: Attempts at the area
   :header-rows: 1

   * - Attempt
     - Hand sizing
     - ``tests/cases/least_layout.toml``
   * - 1. The layout as drawn, clean in DRC and LVS
     - 96.07 µm²
     - 57.97 µm²
   * - 2. The dummies as poly lines 75 nm past the ends of the matched rows, with no diffusion of
       their own (box of the placer, not drawn); the row of the precharge and PMOS buffers, 4.05 µm
       wide, then sets the width
     - 92.88 µm²
     - 54.97 µm²
   * - 3. As 2, with each cross-couple gap at 0.47 µm, the least spacing of two bare gate ends,
       which leaves no room for the cross-couple (box of the placer, not drawn)
     - 82.18 µm²
     - 45.03 µm²

Even the third, which cannot be drawn, misses both rows, so the area row cannot be met on the hand
sizing by layout alone. Its input and latch NMOS pairs of two 2.55 µm fingers each are the
optimiser's to change.

The wiring was measured three times while the layout was being drawn, each time on Magic's netlist
of the working tree before commit 5af4403, and none of those trees was kept as a commit.

.. list-table:: Attempts at the wiring of the latch nodes
   :header-rows: 1

   * - Attempt
     - ``qa``, ``qb`` (fF)
     - Coupling (fF)
     - ``s`` (fF)
     - Trip point at tt_1v62 after idle
   * - 1. EN on one column on the left, the main columns of ``qa`` and ``qb`` from the NMOS gap
       to the top row, the precharge row at the top
     - 7.78, 7.68
     - 1.87
     - 1.79
     - +35.7 mV, and none within ±40 mV at three corners
   * - 2. EN on two mirrored columns, the precharge row under row P, the main columns from row U
       to row P
     - 6.67, 6.75
     - 1.77
     - 1.80
     - +2.85 mV
   * - 3. As 2, with ``s`` on two li1 branches across the NMOS gap and the bitline columns at
       ±0.55 µm, the drawn layout
     - 6.62, 6.76
     - 1.77
     - 2.06
     - +1.37 mV (sign-off run)

Most of the coupling lies in the two cross-couple gaps, where each net crosses the other once at
each end and once on the three tracks. Extracting the two gaps alone, on a working tree between
attempts 1 and 2, put 0.65 fF and 0.72 fF of its 1.80 fF in them. Of the drawn layout's wiring,
1.59 fF of ``qa`` and 1.45 fF of ``qb`` are to VSS and 1.56 fF and 1.65 fF to VDD.

Extraction
----------

Sign-off simulates the netlist that Magic extracts from the layout with both wire resistance and
capacitance. ``make pex`` runs ``signoff extract`` with the configuration's ``pex`` variable unset
(``-D pex=``), which writes Magic's own R and C netlist to ``build/extracted/sense_amp.spice``,
and ``parma pex`` reduces its supply networks and shorts every resistor under 10 Ω into
``build/pex/sense_amp.spice``.
``signoff/sense_amp.toml`` gives that file to sign-off under ``extracted``, and sign-off confirms
that it matches the schematic and carries at least half of Magic's capacitance. ``make mc`` and
``make weights`` run on the same file.

``parma pex`` replaces the network of each supply by its exact equivalent among the port and the
drain, source and body terminals of every device that is not a dummy (the Schur complement of its
conductance matrix). Every other node of the supply that a device or a capacitor touches, which is
a terminal of a dummy or the end of a capacitor, is tied to the port by its driving-point
resistance. It then shorts every resistor under 10 Ω and joins its two nodes under one name,
which is the port's name where one of them is a port. A capacitor whose two ends become one node
is dropped, and a resistor under 10 Ω between two different nets is refused as a short. Devices stay in Magic's
order, so a seed draws the same mismatch sample on both netlists.

The small resistors are shorted because, with the femtofarads beside them, they force ngspice into
very short steps through the quiet precharge at the offset bench's reltol of 3e-5. With only those
under 1 Ω shorted, one of the 240 offset runs of the sign-off run of commit 15ba0f1 (ss_1v62,
sample 14) stopped at "Timestep too small" on the falling EN edge, and the shortest resistor left
in that netlist was 5.4 Ω. ``tests/test_pex.py`` holds the edges of an inverter within 0.05 ps
when a 9.9 Ω resistor on its output is shorted.

The remaining figures of this section were taken on the first layout, which is no longer drawn.
Magic's netlist of the hand sizing held 956 resistors, of which 875 lay on VDD and VSS. Magic's
own network reduction left each supply nearly dense, with 448 resistors between 47 nodes on VDD
and 427 between 42 nodes on VSS, and these networks made every run two to four times slower than
on the C netlist. ``parma pex`` cut the supply networks to 151 and 92 resistors.

The supply resistance cannot be dropped altogether. Without it ``delay_pos`` at ss_1v62 read
13.0 ps less on Magic's netlist of the first layout (7.8 ps of it on VSS), because the tail's
source reached the VSS port through about 105 Ω and the NMOS buffers' sources through about
240 Ω. Without the resistance of the common source it read 15.5 ps less, from about 180 Ω between
the tail's drain and the sources of the input pair, and without that of the latch nodes 7.8 ps
less. The resistances are driving-point resistances computed from the resistors of Magic's
netlist. Most of them were the contacts and li1 of the 1 µm tail fingers and of the diffusion
columns. The figures come from copies of Magic's netlist with the resistors of those nets
shorted, run on the delay bench through ``parma.sim``. That netlist was extracted from the first
layout on commit 91290ab (``signoff extract`` wrote the same file byte for byte from the working
tree of commit d0f76e9).

On the first layout both netlists gave the same figures. The table compares them in
``signoff sim`` of the delay and energy benches on commit d0f76e9, with ``-D pex=`` for Magic's
netlist, and in ``parma time`` of one offset run (seed 1, tt_1v98), pinned to one core, on copies
of the same two netlists taken from the working tree before that commit. No resistor was shorted
in the reduced netlist of that commit.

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
R and C netlists of the first layout, which is no longer drawn, in the ``parma time`` runs of the
offset, delay and stand-in benches. It took
about 8% more on one deck of the equation study, which runs on the schematic: 6.7 s against
6.2 s of a core for the deck of the sense amplifier at tt_1v98 and a common mode of VDD − 0.3 V,
copied from the ``.ci/run`` of commit 5153be4 and run by ngspice with and without
``.option klu``.

Testbenches
-----------

Every bench is run by ``signoff`` on the extracted netlist, at the corners of its rows. The
supplies, the EN driver and the output loads are written once, in ``benches/fixture.sp``, which
every bench includes and ``parma.estimates`` reads. Each output drives 10 fF. EN comes from two
inverters on their own supply, as from the array's timing chain. The inverters are driven by a
pulse with 50 ps edges. This driver stays until the
timing chain of the 8x8 array gives the edge that the amplifier sees.

The common source and the drains of the input pair are never precharged. At rest, with EN low,
they charge through the input and latch NMOS devices to their DC values. A decision pulls them
down, and after 5 ns of EN low the common source is still 246 mV to 281 mV under its DC value in
the sign-off run of the results below, so a read that follows another finds a different circuit
from a read after an idle period.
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
       charge drawn from VDD and the charge that flows into the EN pin, both over eight whole
       cycles from one rising edge of the driver's input to the next, after a first cycle that
       settles the latch, are multiplied by VDD and divided by eight. Only current into the pin
       is counted. The supply of the EN inverters is printed beside it and is not judged.
     - ``energy_fj``, ``pin_fj`` (the share of the EN pin), ``driver_fj`` (the whole supply of the
       EN inverters)
   * - ``balance``
     - BLB at VDD − 25 mV and BL above it by a split, with mismatch off. The trip point is bisected
       between −40 mV and +40 mV to 0.1 mV for the read after idle and then for the back-to-back
       read, as in ``offset``.
     - ``balance_mv``, printed after idle and back to back

A figure printed twice is judged by sign-off at both values, so each delay row and the
``balance`` row hold the worse of the two reads. The offset rows take one figure a sample and hold
the read after idle, which gave the larger sigma (see the results). The energy row is defined at
100 MHz, which is back to back.

The energy bench adds to the charge from VDD the clock term C_CK·VDD²·f of equations (3) to (5),
as the charge that flows into the EN pin. The inverters' own switching belongs to the timing
chain and is left out. The charge that leaves the pin on the falling edge flows to VSS through
the driver and draws from no supply, so only current into the pin is counted. An ideal source on
EN, which would give back on the falling edge what it gave on the rising one, therefore could not
hide the EN load (design review R7). The pin's charge is taken through a 0 V source between the
driver and the pin, in the energy bench alone. In the offset bench the same source took
101,598 transient Newton iterations against 17,804 for one run (seed 3, tt_1v98, R and C netlist
of the sign-off run of ``.ci/run`` on commit dce17c8, ngspice's ``rusage``), and 11.0 s of
analysis against 2.0 s, for the same trip point. ``tests/test_energy.py`` holds the pin's share on the hand
sizing's schematic at tt_1v98 within 30% of the gate capacitance of the tail and precharge devices
worked out from the kit's model cards, which gives 17.56 fJ against 17.04 fJ by hand. It also
holds that the charge enters while EN is high, and that two more tail fingers raise the pin's
share by their hand figure within 30% (10.96 fJ against 12.36 fJ). These figures were read from
the ngspice logs of that test on commit a2d869b. The estimate of ``parma.estimates`` counts the
clock term as the gate capacitance on EN in the state where each device conducts, charged once a
decision. At tt_1v98 that is 4.18 fF and 16.38 fJ (``parma.estimates.estimate`` of the hand
sizing on commit a2d869b) against the bench's 17.56 fJ, and ``tests/test_estimates.py`` holds the
two within 30%.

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
fails. The kickback and pattern benches come with later parts of the project. The amplifier as
built misses the kickback row on a floating 16-row bitline model.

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

The figures on the R and C netlist are from the sign-off run of ``make signoff`` on commit 2f25de4,
on eight cores, on the netlist of ``make pex``. The schematic figures are from
``signoff sim signoff/sense_amp.toml delay balance energy --schematic`` on the same commit. Magic's
C-only extraction of the second layout was not simulated, so its columns read "not run". The
limits are 400 ps for each delay, 250 fJ for the energy at the typical corners, and ±6.6 mV for
the balance.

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
     - 311.9
     - 295.3
     - 308.9
     - 294.8
   * - ``tt_1v98``
     - 138.2
     - 133.2
     - 217.0
     - 208.1
     - 215.1
     - 207.7
   * - ``ss_1v62``
     - 250.6
     - 235.5
     - 368.3
     - 344.6
     - 364.6
     - 344.0
   * - ``ss_1v98``
     - 160.7
     - 154.3
     - 249.8
     - 238.4
     - 247.6
     - 237.9
   * - ``ff_1v62``
     - 174.4
     - 166.7
     - 265.4
     - 253.5
     - 262.9
     - 253.1
   * - ``ff_1v98``
     - 120.6
     - 116.9
     - 190.6
     - 183.9
     - 189.0
     - 183.5

Both delay rows are met at every corner on the R and C netlist. The read after idle is the slower
at every corner, by 3.0% to 6.9%, because the tail must first pull the common source and the
input-pair drains down from their DC values. The slowest figure is ``delay_pos`` after idle at
ss_1v62, 368.3 ps, which is 31.7 ps (7.9%) under its row, and ``delay_neg`` after idle reads
364.6 ps there. The schematic, which is its own mirror image, gives the same delay for both signs
in each read, so the 3.7 ps between the two signs at ss_1v62 comes from the wiring. The wiring adds
117.7 ps (47%) there to the schematic's 250.6 ps. No corner exceeds 400 ps, so the sizing is
unchanged.

The first layout, which is no longer drawn, gave 398.7 ps (``delay_neg`` after idle at ss_1v62)
in the sign-off run of ``.ci/run`` on commit a19c232, 1.3 ps under the row and 59% over the
schematic. Because of that small margin, the cost of a mend was measured on the first layout for
the case that a later change needs one. A wider tail was the cheapest lever in energy for each
picosecond, and it changed neither the box nor any other device.

The EN edge that the driver gives, from 10% to 90% of VDD, takes 38.7 ps (ff_1v98) to 59.7 ps
(ss_1v62) rising and 27.4 ps (ff_1v98) to 42.1 ps (ss_1v62) falling on the R and C netlist, as the
delay bench prints it. Every bench has the same driver and load on EN, so every bench sees this
edge.

.. list-table:: Tail width against delay and energy on the R and C netlist of the first layout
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
the first layout generator on commit 91290ab and extracted by ``signoff extract`` with R and C. Its
delay and energy benches, as they were on that commit, were run through ``parma.sim`` with KLU and
mismatch off. The delay bench of that commit took ``delay_pos`` after idle and ``delay_neg`` back
to back, and its energy bench counted the whole supply of the EN inverters. Every sizing kept the box of 6.39 µm by 19.04 µm, except the single 0.42 µm finger
(6.39 µm by 18.58 µm). Two fingers of 1.2 µm bought 11.2 ps for 5.9 fJ.

.. list-table:: Energy (fJ)
   :header-rows: 1

   * - Corner
     - ``energy`` schematic
     - ``energy`` R and C
     - EN pin's share, schematic
     - EN pin's share, R and C
     - EN driver's supply, R and C (not judged)
   * - ``tt_1v62``
     - 132.07
     - 181.28
     - 11.04
     - 16.60
     - 31.01
   * - ``tt_1v98``
     - 219.67
     - 299.29
     - 17.56
     - 25.79
     - 47.45

The energy figures are from ``signoff sim signoff/sense_amp.toml energy`` on commit a2d869b, on
the netlist of ``make pex``, and with ``--schematic`` for the schematic. The row is held at the
typical corners only. The energy at tt_1v98 is over its row at 299.29 fJ, which is 79.62 fJ more
than the schematic's 219.67 fJ. The wiring of EN takes 8.23 fJ of that rise, as the pin's share
grows from 17.56 fJ to 25.79 fJ. The bench before commit 93637b9 counted the whole supply of the
EN inverters instead of the charge into the pin, and gave 146.36 fJ and 241.21 fJ on the
schematic and 195.71 fJ and 320.98 fJ on the R and C netlist at tt_1v62 and tt_1v98 in the same
runs on commit 4414ee6. The charge from VDD is the same in both benches to four digits, so the
difference is the inverters' own switching, 21.69 fJ at tt_1v98 on the R and C netlist.

.. list-table:: Balance (mV)
   :header-rows: 1

   * - Corner
     - ``balance`` R and C, after idle
     - ``balance`` R and C, back to back
   * - ``tt_1v62``
     - +1.37
     - −0.90
   * - ``tt_1v98``
     - +1.52
     - −0.43
   * - ``ss_1v62``
     - +1.37
     - −1.99
   * - ``ss_1v98``
     - +1.52
     - −0.90
   * - ``ff_1v62``
     - +1.37
     - −0.43
   * - ``ff_1v98``
     - +1.45
     - −0.20

The cell is 96.07 µm² (5.72 µm by 16.80 µm) against a row of 60 µm². The energy and the
area stand on ``signoff/pending``. DRC in the kit's KLayout deck and in Magic, LVS and the
extraction pass in the sign-off run of commit 2f25de4, which gives the balance above. That run
also catches the faults ``outputs_shorted`` (by LVS), ``guard_ring_removed`` (by
``make check-ring``) and ``tail_minimum`` (on the ``delay_pos`` row), and its verdict is SIGNOFF
OPEN. ``parma area`` on commit 2f25de4 gives the same box, and 57.97 µm² (5.42 µm by 10.70 µm) for
``tests/cases/least_layout.toml``, which has every device at 0.42/0.15 µm and two fingers for each
of the six matched devices. The first layout gave 206.8 fJ and 342.6 fJ at tt_1v62 and tt_1v98, on
the bench that counted the EN inverters' supply, and 121.7 µm² in the sign-off run of ``.ci/run``
on commit a19c232.

The nominal trip point lies within +1.37 mV to +1.52 mV after idle and −1.99 mV to −0.20 mV back
to back, which the ``balance`` row holds, and the schematic's lies within −0.12 mV to +0.04 mV in
both reads. The second layout's aim of ±1.6 mV is met after idle and missed back to back at
ss_1v62 only. The wiring of ``qa`` and ``qb`` is 6.62 fF and 6.76 fF, with 1.77 fF between them,
and the common source ``s`` carries 2.06 fF (``parma wiring`` on Magic's netlist of the same
sign-off run, ``build/extracted/sense_amp.spice``). On the first layout these were 7.35 fF,
7.39 fF, 2.90 fF and 6.24 fF (``parma wiring`` on the netlist of ``make pex`` on commit d0f76e9).

The offset weight of a matched device is the shift of the trip point for a 20 mV shift of its
gate, with mismatch off. It is deterministic in both views, so it shows what extraction does to
the offset, where two unpaired sigmas of 40 samples cannot. The figures below are from
``make weights`` on commit 2f25de4 for the schematic and the R and C netlist, with the trip point
bisected to 0.02 mV at a reltol of 1e-7 on the balance bench's circuit. Magic's C netlist of the
second layout was not run. The gates of a device are moved 20 mV below their net, so a positive
weight means that the device pulls the trip point up.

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
     - not run
     - +20.00
     - +20.00
     - not run
     - +20.00
   * - ``input_b``
     - −20.00
     - not run
     - −20.20
     - −20.00
     - not run
     - −20.18
   * - ``latch_na``
     - +39.94
     - not run
     - +36.09
     - +40.33
     - not run
     - +38.63
   * - ``latch_nb``
     - −32.50
     - not run
     - −30.18
     - −33.79
     - not run
     - −32.91
   * - ``latch_pa``
     - +0.63
     - not run
     - +0.45
     - +1.06
     - not run
     - +0.92
   * - ``latch_pb``
     - −0.65
     - not run
     - −0.47
     - −1.07
     - not run
     - −0.90

The input weights of the two views agree within 1.0%. On the R and C netlist the latch NMOS
weights are 2.6% to 9.6% below the schematic's, within the 10% target of the second layout. The
PMOS latch weights, on figures of 0.5 mV to 1 mV, are 13% to 29% lower with R and C and miss that
target. On the first layout (``make weights`` on commit d0f76e9) the latch NMOS weights were 0.9%
to 7.1% above the schematic's and the PMOS latch weights 21% to 33% above. A latch NMOS device
weighs 1.5 to 2 times an input device at this common mode. The two latch NMOS weights differ by
5.7 mV to 7.4 mV because BLB is held at VDD − 25 mV, so the common mode of BL moves with the sign
of the trip-point shift. With no shift the trip point reads +0.01 mV on the schematic at both
corners and +1.38 mV and +1.51 mV on the R and C netlist at tt_1v62 and tt_1v98. The ``balance``
bench of the sign-off run of commit 2f25de4 gives +1.37 mV and +1.52 mV there for the read after idle and
−0.90 mV and −0.43 mV back to back. The weights deck decides every split from the operating
point, as the read after idle does, and the two agree within 0.01 mV although the bench runs at
the default reltol of 1e-3 and the deck at 1e-7.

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
     - 14.07
     - +6.26
     - −36.0 to +48.5
     - 13.77
   * - ``tt_1v98``
     - ``offset_sigma``
     - 15.19
     - +6.75
     - −38.8 to +52.3
     - 14.47
   * - ``ss_1v62``
     - ``offset_sigma_extremes``
     - 13.58
     - +6.10
     - −34.6 to +46.8
     - 13.53
   * - ``ss_1v98``
     - ``offset_sigma_extremes``
     - 14.75
     - +6.59
     - −37.6 to +50.8
     - 14.18
   * - ``ff_1v62``
     - ``offset_sigma_extremes``
     - 14.49
     - +6.36
     - −37.1 to +49.8
     - 13.98
   * - ``ff_1v98``
     - ``offset_sigma_extremes``
     - 15.45
     - +6.80
     - −39.6 to +53.2
     - 14.65

Both sigma rows are missed at every corner and stand on ``signoff/pending``. The read after idle
adds 0.4% to 5.5% to the back-to-back sigma, and the hand sizing misses the rows by 13% to 29%. On
the first layout, in the sign-off run of ``.ci/run`` on commit a19c232, the read after idle added
9% to 14%, and the back-to-back sigmas of 13.14 mV to 14.78 mV were close to what the bench of
commit d0f76e9 signed off (13.35 mV to 14.78 mV), whose decisions also followed an EN cycle.

The table below is from ``make mc`` on commit 4a6185f (``doc/montecarlo.rst``), 500 samples on the
R and C netlist of the first layout, which is no longer drawn. No 500-sample run was made on the
second layout.

.. list-table:: Offset of the two reads over 500 samples on the first layout (mV)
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
state of the common source and the input-pair drains does. Over the 240 offset runs of the
sign-off run of ``make signoff`` on commit 2f25de4, as the deciding clock edge starts, the common
source sits 0.15 mV to 0.21 mV from its operating point in the read after idle and 246 mV to
281 mV below it back to back.

An offset run takes 26 decisions, 13 for each read. On the first layout the 240 runs of the
sign-off run of ``.ci/run`` on commit a19c232 took 2.38 s on average from deck to log and at most
4.72 s, and those of ``make mc`` on commit 4a6185f 2.46 s of a core on average and at most 3.97 s.
On the second layout the 240 runs of the sign-off run of ``.ci/run`` on commit 1ef2145, in a clean
clone on two cores, took 2.21 s on average. The longest, 5.09 s, was sample 2 at tt_1v62, which
started with the run itself, and every other run took at most 2.68 s. The plan allows 5 s a run,
so the resolution stays at 0.16 mV.

Cost of sign-off
----------------

``.ci/run`` must end within 60 minutes on two cores for the whole release, which adds the
StrongArm latch, the kickback and pattern benches and every fault to what runs today. The budget is
counted in ngspice runs, because sign-off starts one for each corner and each mismatch sample,
every run uses one thread, and the runs share the two cores. The times of this section were
measured on the first layout, which is no longer drawn. The clean-clone run of ``.ci/run`` on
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
first layout on commit 91290ab). The stand-in has no array, so its cost is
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
prints its stage times, which this table is checked against. The table has not been built again
from runs of the second layout.
