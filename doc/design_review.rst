Design review
=============

The findings R1 to R10 come from the design review of the plan, in which concrete cases were worked
through the plan, some with short ngspice probes. The cases S1 to S4 come from a second reading of
the plan alone, with nothing simulated. Each of S1 to S4 was then checked here with the shortest
simulation that shows it, where the part exists. The findings L1 to L5 come from a review of
the plan's second layout, the second stage of the optimiser and the rows known to be hard. The
findings T1 to T4 come from a review of the third revision of the plan: R and C extraction, the
read after idle and a narrower input finger. T5 to T7 are faults of the project's own measurement
and checks that the same review found. The findings U1 to U6 come from a review of the fourth
revision of the plan (the third layout, the hand-over views and the datasheet), and U7 is a fault
of the project's own tests found by a mutant draw at the same time. The findings M1 to M5 come
from a review of the read-margin study and the energy bench. The findings E1 to E3 come from
the three attempts of the equation study at its agreement target, and P1 from the cell page. The
table gives, for each finding, the failing case, its severity, the fix and the test or run that
covers it. Where the part that a finding concerns is not built yet, the last column names that
part and the test that it must bring.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 32 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit scales the threshold mismatch of every NMOS instance by a factor F(w, L), so a pure
       A/sqrt(W·L) law reads narrow fingers far too well matched (12.3 mV predicted against 30.7 mV
       in a probe of a 1/0.15 µm pair). An optimiser on that law would accept a failing input pair.
     - high
     - The paper's law is fitted and reported with its residuals, and the equations and the
       optimiser use A_VT·F(w, L)/sqrt(W·L) for the NMOS device. Sizes are fitted at the drawn
       finger widths, and every finger is its own instance in the schematic.
     - ``parma fit`` (``make fit``) holds the fitted model against 500-sample Monte Carlo runs of a
       0.42/0.15 µm NMOS pair and of two NMOS devices of two 1.1/0.35 µm fingers each, on seeds
       that the fit does not use, and gives the residuals in ``doc/mismatch.rst`` (+3.1% and
       −3.7% in ``make fit`` on commit ce6214f). ``tests/test_mismatch.py`` repeats both with 200
       samples within 15%, and ``tests/test_fit.py`` holds the fitted A_VT of each device within
       15% of the kit's constant. One instance for each finger, with no ``m=``, is held by
       ``tests/test_netlist.py``.
   * - R2
     - The kickback bench let the word line fall as EN rose, so the cell's own read widened the
       split from 50 mV to 91 mV with no sense amplifier present. The bench would print about 41 mV
       against a 10 mV row, and a signed figure could hide real kickback.
     - high
     - The word line is off and the bitlines are settled 100 ps before EN rises. The figure is the
       largest magnitude of the difference between a copy with EN pulsed and a copy with EN held
       low, for both data values.
     - Comes with the kickback bench and the 16-row column. With EN held low in both copies the
       bench must print under 0.5 mV at ss_1v62 and ff_1v98, and an input pair twice as wide must
       give roughly twice the figure, against a hand estimate.
   * - R3
     - An input pair cut to a quarter has a sigma of about 26 mV, so a narrow offset ramp misses the
       trip point in some of the 40 samples. signoff voids those runs, which is no catch. A finger
       cut below 0.42 µm leaves the kit's model bins, and every run errors.
     - high
     - The offset bench bisects the trip point from ±160 mV, every decision from the operating
       point, so every sample prints a finite offset. The fault patch cuts the finger count or the finger
       width, whichever stays at or above 0.42 µm. Otherwise the fault is a listed miss.
     - ``tests/test_offset.py`` places trip points at ±155 mV, which print, and at ±165 mV,
       which print no offset. Every one of the 240 sign-off runs prints an offset. The
       quarter-width fault cannot be planted on the hand sizing and is a listed miss
       (``parma:fault:input_pair_quarter``): two fingers cannot be quartered, a 0.64 µm input
       finger cannot share the diffusion of its 2.55 µm latch finger, and ``offset_sigma``
       already fails without it.
   * - R4
     - The StrongArm latch was planned without a layout, and signoff holds every row to the
       extracted netlist, so its rows would stay pending for good.
     - high
     - The StrongArm latch is laid out by the same generator after its schematic and Monte Carlo
       proof, and its own limits file names ``strongarm.area_um2``.
     - Comes with the StrongArm layout, as ``signoff run signoff/strongarm.toml``.
   * - R5
     - The equation study changed the current factor through W·(1 ± 0.04), which takes a 0.42 µm
       device to 0.403 µm, outside every model bin. ngspice stops, and the beta-swap fault can catch
       nothing.
     - high
     - The current factor is changed by a current-controlled current source across each device that
       adds ±4% of its own channel current. W, the model bin and the capacitances stay as drawn.
     - ``tests/test_agreement.py`` runs ``parma agreement`` on ``tests/cases/all_minimum.toml``
       (every device at 0.42/0.15 µm) at tt_1v62. Every point decides with no ngspice error, and
       every pair is printed. The same file shows that the current source adds exactly 4% of a
       finger's current at DC, on an NMOS and a PMOS finger. In a transient the source also adds
       4% of the current that charges the drain's capacitances (E1).
   * - R6
     - When the input pair and the latch NMOS pair have the same W/L, the 8% perturbation is the
       same on both, and exchanging them in the offset code changes no prediction. The present hand
       sizing is such a case.
     - medium
     - The study also runs a fixed reference sizing whose input pair has at least four times the
       current factor of the latch pair, with equation (17) checked by hand at one point.
     - ``tests/cases/reference_latch.toml`` is in every run of the study, with an input pair of
       about four times the current factor of its latch NMOS pair (see ``doc/agreement.rst``), and
       ``tests/test_equations.py`` checks equation (17) at one of its points by hand. The study
       is judged on attempt 3 (E3), which meets its target on both sizings, so the fault
       ``beta_swap`` of ``signoff/sense_amp.toml`` runs ``make agreement`` on a copy with
       ``tests/faults/beta_swap.patch``, which exchanges the two pairs' current-factor terms of
       attempt 3. On that copy the reference sizing falls to 39 of 60 points (65%) and the
       study exits 1, while the hand sizing keeps 50 of 60 (``parma agreement`` run by hand on
       a copy of the tree with the patch applied, before commit 3173133 and again after the
       predictions were reordered to share one integration). The sign-off of ``.ci/run`` on
       396d371 reports the fault caught.
   * - R7
     - An ideal source on EN takes back on the falling edge the charge it gave on the rising edge,
       so the energy bench lost the EN load. A 2 µm tail and the precharge gates put about 5 fF on
       EN, some 20 fJ a decision at tt_1v98.
     - medium
     - EN is driven by two inverters on their own supply, and the charge of that supply is counted
       with that of VDD.
     - EN stays driven by the inverters, and since U6 the bench counts the charge that flows
       into the EN pin, on the rising edge alone, in place of the inverters' supply, so an ideal
       source could still not hide the EN load. ``tests/test_energy.py`` adds two tail fingers of
       1.0/0.15 µm at tt_1v98 on the schematic. The pin's share rises by 10.96 fJ against a hand
       figure of 12.36 fJ (3.15 fF of gate and overlap capacitance times VDD²), which passes
       within 30%. The whole energy rises by 19.7 fJ, because the wider tail also conducts
       together with the precharge devices at both edges of EN, so the test that holds the whole
       rise to the hand figure within 30% fails and stays as a listed miss
       (``parma:miss:wider_tail_energy``).
   * - R8
     - With a separate cell for every device, an all-minimum sizing takes about 57 µm² before
       routing and a realistic input pair about 79 µm², against a 60 µm² row.
     - high
     - Each pair shares its diffusion, with dummies at the ends, and each input finger is stacked
       in series with its latch NMOS finger on the same diffusion. The second layout, now drawn,
       draws each matched group as two rows (L1) and runs its wiring over the devices, so the
       wiring adds nothing to the box. ``parma area`` on commit 2f25de4 gives 57.97 µm²
       (5.42 µm by 10.70 µm) for ``tests/cases/least_layout.toml``, every device at 0.42/0.15 µm
       with two fingers for each of the six matched devices, and 96.07 µm² (5.72 µm by 16.80 µm)
       for the hand sizing. The first layout, with its routing channels, took 62.6 µm² and
       121.7 µm².
     - ``tests/test_layout.py`` holds the box computed without drawing to the drawn box for both
       sizings. Its bounds for the least sizing, 45 µm² before wiring and 30 µm² with it, are
       strict expected failures and a listed miss (``parma:miss:all_minimum_area``). The area row
       is judged on every sign-off run and is pending. The bound of about 50 µm² for a sizing
       confirmed in 500 samples comes with the optimiser.
   * - R9
     - Sign-off starts one ngspice process for each corner and sample. With a continuous offset ramp
       at 24 s of a core a run, the offset runs alone would need about 145 minutes on two cores
       against 60.
     - high
     - The offset bench is a control loop of short transients in one ngspice process that stops at
       the trip point (at most 5 s of a core a run). It bisects, because no decision remembers
       another (T5). The offset is held by a typical and an extremes row, and the quarter-width fault
       re-runs the typical row only. The CI budget is counted in processes.
     - The stage times that ``.ci/run`` prints on every run, and the seconds of a core of every
       offset run, which ``parma mc`` measures and ``doc/sense_amp.rst`` gives for the sign-off
       set of 40 samples at six corners.
   * - R10
     - A sigma from 40 samples has a relative standard error of about 11%, so a sizing of 13 mV true
       sigma reads 12 mV or less about one time in four. An optimiser on the sign-off seeds would
       settle wherever those samples happen to pass.
     - medium
     - The optimiser aims at 9.8 mV (two standard errors inside the row), draws its trials from
       seeds that sign-off never uses, and the chosen sizing is confirmed with 500 samples.
     - Comes with the optimiser. On the committed sizing, the upper 95% confidence bound of sigma
       from ``make mc`` must be at most 12 mV, and the 40-sample rows must pass at every corner.
   * - S1
     - The offset bench stepped its input with ``alterparam``, which takes effect in ngspice only
       after ``reset``, and in the project's own Monte Carlo a ``reset`` draws a new mismatch
       sample. Each step would then see other thresholds, and the measured sigma would be too low.
     - high
     - Held. A probe of one nfet_01v8 with the kit's mismatch showed that ``alterparam`` moves
       nothing until ``reset``. With ``.option seed`` in the deck, as signoff and ``parma.sim``
       write it, every ``reset`` drew the same sample again, and without it every ``reset`` drew
       a new one. The offset bench steps the input with ``alter`` on the source values and never
       calls ``reset``. The Monte Carlo of ``parma fit`` draws its samples by ``reset`` in a deck
       without ``.option seed``, seeded by ``setseed``, because ``set rndseed`` left ngspice 45
       unseeded and two runs then drew different samples.
     - ``tests/test_offset.py`` prints the threshold shift of every device of a mismatch sample
       after each decision, and requires each to stay the same from the first decision to the
       last and the shifts of the devices to differ from one another.
   * - S2
     - On a continuous dummy, A, B, B, A, dummy strip, qa takes the two end drains and qb one shared
       drain. The unequal load gives a fixed offset that the sigma rows do not see, and mirrored
       routing cannot map A onto B on such a strip.
     - high
     - Held. The first layout, with strips broken at the centre and partner nets routed to equal
       length, printed a nominal trip point of +5.7 to +13.1 mV after extraction, because the
       latch moves about 70 mV for each fF of imbalance between its outputs at 1.62 V. Redrawn
       mirror-symmetric with A and B exchanged (one row per finger, rows broken between qa and qb,
       a common-centroid quad for two fingers), it printed +0.04 to +1.29 mV. The second layout,
       now drawn, keeps the mirror symmetry with each matched group as two rows (L1). The sign-off
       run of ``make signoff`` on commit 2f25de4 prints +1.37 to +1.52 mV after idle and −1.99 to
       −0.20 mV back to back.
     - The ``balance`` bench measures the trip point with mismatch off at every corner on the
       extracted netlist, and the row ``balance`` of ``signoff/sense_amp.toml`` holds it within
       ±6.6 mV. ``tests/test_balance.py`` checks that a 10 mV shift on one input gate moves that
       trip point by 10 mV, and the mirror test of ``tests/test_layout.py`` holds every instance's
       mirror partner and the mirror image of every ``qa`` and ``qb`` shape outside the two
       cross-couple gaps. The optimiser, when it comes, will hold ``offset_3sigma`` as a binding
       constraint.
   * - S3
     - A pattern schedule that never reads a row again after both ports have read it together would
       pass even if a same-row read destroyed the stored bit.
     - high
     - The pattern bench writes in four cycles, each port writing four different rows, reads all
       eight rows with both ports together, and then reads every row again in four cycles with the
       ports on different rows. It compares 192 bits.
     - Comes with the pattern bench and the 8×8 array, which must print ``bits_read`` of 192 and no
       errors.
   * - S4
     - The port table promised a held, complementary output, but the latch nodes are precharged to
       VDD and the buffers invert them, so both OUT and OUTB fall to low during the precharge.
     - medium
     - The port table of the sense amplifier page states that the outputs are valid from the
       specified delay after EN rises until EN falls, and that each falls to low during the
       precharge, after its latch node has been recharged. The Verilog view must model the same.
     - ``tests/test_outputs_precharged.py``.
   * - L1
     - A single shared-diffusion row of one pair, such as dummy, A, B, B, A, dummy, cannot be both
       common centroid and its own mirror image with A and B exchanged at two, four or six fingers.
       Side A takes both end regions and both end dummies, about 1 fF more on one latch node
       against an 8% load step of about 0.8 fF.
     - high
     - Each matched group of the second layout, now drawn, is two rows of continuous diffusion,
       the lower the A and B exchange of the upper, with each latch NMOS finger stacked on its
       input finger, so that the stacked fingers share one width.
     - The ``balance`` row at every corner on the extracted netlist. The sign-off run of
       ``make signoff`` on commit 2f25de4 gives +1.37 to +1.52 mV after idle and −1.99 to
       −0.20 mV back to back, within the row's ±6.6 mV. The layout's aim of ±1.6 mV is met after
       idle and missed back to back at ss_1v62 only (−1.99 mV). The mirror test of
       ``tests/test_layout.py`` holds every instance's mirror partner with A and B exchanged and
       the mirror image of every ``qa`` and ``qb`` shape outside the two cross-couple gaps.
       ``tests/test_layout.py::test_each_latch_node_crosses_once`` holds that ``qa`` takes the
       met2 pair of the NMOS crossing and ``qb`` that of the PMOS crossing.
   * - L2
     - The hand sizing takes 241 fJ on the schematic at tt_1v98, so the 9 fJ left under the
       250 fJ row is 2.3 fF switched at 1.98 V. The 3 fF allowed on one latch node costs 11.8 fJ
       and the 0.8 fF of coupling 3.1 fJ, so the layout targets alone give 256 fJ.
     - high
     - The layout targets gain the common source (at most 2 fF), the energy rise (at most
       +25 fJ) and the delay rise (at most +20%). The layout is held to its least wiring, stage 1
       of the optimiser adds the measured wiring energy to its prediction, and energy is named as
       the row most likely to stay unmet.
     - The energy and delay of both views on the cell page (``doc/sense_amp.rst``). On the R and C
       netlist of the second layout the sign-off run of ``make signoff`` on commit 2f25de4 gives
       +79.8 fJ at tt_1v98 against the +25 fJ target and +47% at ss_1v62 against +20%, so both
       targets are missed. On the energy bench of U6, ``signoff sim`` on commit a2d869b gives
       +79.6 fJ (299.3 fJ against 219.7 fJ). The first layout gave +101 fJ and +58% on ``delay_pos`` after idle.
       ``parma wiring`` gives the wiring of ``qa``, ``qb`` and ``s`` of an extracted netlist. On
       Magic's netlist of the same run it gives 6.62 fF and 6.76 fF on ``qa`` and ``qb``, 1.77 fF
       between them and 2.06 fF on ``s``, against targets of 3 fF, 0.8 fF and 2 fF, so these are
       missed too. The attempts are on the cell page.
   * - L3
     - An upper 95% bound of 12 mV from 500 samples admits an estimate of 11.37 mV, and a true
       sigma of 11.37 mV reads above 12 mV in 40 samples with a probability of 0.29. The least-area
       trial among many noisy estimates is also biased low.
     - medium
     - The best few trials are confirmed with 500 samples before one is chosen, and the chosen
       500-sample sigma must be at most 9.8 mV.
     - Comes with the optimiser (``parma:optimiser:optuna``), whose tests must hold the 9.8 mV
       bound on the chosen trial.
   * - L4
     - The kit draws a threshold for each instance in the order of expansion, and Magic orders
       the extracted devices its own way, so seed k gives other draws in the two views. Two
       independent 40-sample sigmas have a ratio with a standard error of about 16%, so a +10%
       target reads wrong about one time in four.
     - medium
     - The target of the extracted view against the schematic is put on the offset weight of each
       matched device, the trip-point shift for a 20 mV gate shift with mismatch off, which is
       deterministic. Sigmas of two views are compared only with 500 samples in each.
     - ``make weights`` (``parma weights``), with ``tests/test_weights.py`` holding a 10 mV shift
       of one input gate to a 10 mV shift of the trip point within 0.5 mV. On the R and C netlist
       of the second layout (``make weights`` on commit 2f25de4) the input weights agree with the
       schematic's within 1.0% at tt_1v62 and tt_1v98. The latch NMOS weights are 2.6% to 9.6%
       lower, within the 10% target. The PMOS latch weights, 0.5 mV to 1 mV for 20 mV, are 13% to
       29% lower and miss it. On the R and C netlist of the first layout (``make weights`` on
       commit d0f76e9) the NMOS weights agreed within 7.1% and the PMOS weights were 21% to 33%
       higher.
   * - L5
     - The kit's tap rules keep the VSS and VDD taps at least 0.31 µm apart, each with its own
       rails, so one strip cannot serve both rings. qa and qb rising from the NMOS to the PMOS rows
       on li1 or met1 would cut the ring that the ring check requires closed, or short to a rail.
     - medium
     - Two tap strips side by side, every crossing on met2 with equal via stacks on qa and qb, no
       other net on tap, li1 or met1 over a ring, and both strips counted in the box model. The
       second layout, now drawn, draws the VSS tap of the P+ ring and the VDD tap of the N+ ring
       as two strips 0.31 µm apart. Every net crosses them on met2, and qa and qb each cross on one
       column with a via at each end.
     - ``make check-ring`` (``parma check-ring``) confirms a closed loop of P+ tap, li1 and met1
       labelled VSS around every input and latch NMOS finger, and the fault
       ``guard_ring_removed`` of ``signoff/sense_amp.toml`` is caught by it in the sign-off run of
       ``make signoff`` on commit 2f25de4. ``tests/test_ringcheck.py`` fails a 5 nm gap on each
       layer, a finger outside the ring, N+ tap and a missing label. DRC and LVS of the sign-off
       run catch a ring that touches another net, and DRC in the kit's KLayout deck and in Magic
       passes on the second layout in the same run.
   * - T1
     - Magic's R and C extraction of the hand sizing on the first layout carried 956 resistors, 875
       of them on VDD and VSS. One offset run took 2.1 s to 2.5 s of a core on the C netlist and 8.0 s to 9.0 s on the
       R and C netlist, and a stand-in of sixteen amplifiers ran a 160 ns pattern in 21.5 s with C
       and 387 s with R and C, so the CI table of the plan grew to about 92 minutes against 60.
     - high
     - Sign-off simulates Magic's R and C extraction with its supply networks reduced by
       ``parma pex`` (``make pex``), given to sign-off under ``extracted``. The network of each
       supply is replaced by its exact equivalent among the port and the drain, source and body
       terminals of every device that is not a dummy, and every other node that a device or a
       capacitor touches is tied to the port by its driving-point resistance. Every resistor under
       10 Ω is then shorted, and only a capacitor whose two ends it joins is dropped. Every run uses
       the KLU solver.
     - ``tests/test_pex.py`` holds the reduction to hand values on small networks and, with
       ngspice, holds an inverter's delay on the full and the reduced netlists within 0.1 ps
       while a netlist without the supply resistance differs by more. On the first layout of the
       hand sizing, which is no longer drawn, the supply resistors fell from 875 to 243, and
       ``signoff sim`` of the delay bench on commit d0f76e9 gave the same figures on Magic's
       netlist and on the reduced one within 0.02 ps at every corner. The measured times of the
       first layout and the CI table built from them are on the cell page (``doc/sense_amp.rst``),
       and ``.ci/run`` prints the stage times on every run.
   * - T2
     - Input and latch NMOS pairs of four 2.0 µm fingers each, cut by count, leave one input
       finger a side under four latch fingers. The generator stacks a latch finger on every input
       finger, so the placer refuses the copy and the fault would be counted through a build error.
     - medium
     - The quarter-width fault cuts the finger width wherever a quarter stays at or above
       0.42 µm, and the finger count only where the generator draws unequal counts. A sizing for
       each kind of cut that the patch can make is kept in ``tests/cases/`` and passes DRC and LVS.
     - Comes with the quarter-width fault on the optimised sizing
       (``parma:fault:input_pair_quarter``), whose run on a copy must fail ``spec:offset_sigma``
       with 40 printed offsets and no build error.
   * - T3
     - The delay row passed at 358 ps on the C netlist. With R, a second deck read 395 ps and
       398 ps at ss_1v62, within 2 ps of the 400 ps row. A row once met fails CI when missed, so
       a landing that moved it onto the pending list would be refused, and the ``tail_minimum``
       fault needs ``delay_pos`` to pass without its patch.
     - medium
     - The sign-off delay bench is run on the R and C netlist at every corner before the change
       lands, and a corner over 400 ps is mended in the same landing (tail or latch NMOS width,
       or the resistance of the layout).
     - ``signoff sim`` of the delay bench on Magic's R and C netlist of the first layout on commit
       d0f76e9 gave at most 396.3 ps (``delay_pos``) and 362.4 ps (``delay_neg``), both at
       ss_1v62, so no mend was needed. That bench took ``delay_neg`` back to back. With both signs
       taken after idle and back to back (T5), the sign-off run of ``.ci/run`` on commit a19c232
       gave at most 396.3 ps and 398.7 ps on the first layout, both after idle at ss_1v62, and
       the fault ``tail_minimum`` of ``signoff/sense_amp.toml``, one tail finger of 0.42 µm,
       failed ``delay_pos`` at 817.1 ps at ss_1v62 in that run, with 10 of its 12 values over the
       row. On the second layout the sign-off run of ``make signoff`` on commit 2f25de4 gives at
       most 368.3 ps (``delay_pos`` after idle at ss_1v62) and catches ``tail_minimum`` on
       ``delay_pos``. The sign-off run of every landing holds both rows at every corner.
   * - T4
     - The reviewer scaled the best probe product of energy and sigma squared, 34,000 fJ·mV², by
       1.09² for the read after idle, which would put the least sigma at 250 fJ at 12.7 mV.
     - rejected
     - No change. The five probes took their offset from a bisection that starts every decision
       from the operating point with EN low, which is the read after idle, so the product already
       holds that state.
     - Nothing to cover. The plan now says which state the probes measured.
   * - T5
     - The offset bench signed off the easier of two real states. Each decision followed an EN
       cycle 5 ns earlier, which leaves the common source and the input-pair drains, never
       precharged, at 1.23 V to 1.26 V against 1.52 V to 1.55 V at rest. On 200 samples (seeds
       90001 to 90200) of the extracted netlist of commit 91290ab at tt_1v98 the bench gave a
       sigma of 17.06 mV, and a bisection from the operating point 19.11 mV.
     - high
     - The offset bench bisects the read after idle, every decision from the operating point with
       EN low, and prints it as the figure of the sign-off rows. The back-to-back read, the second
       of two EN cycles at the same split, is printed beside it. The delay and balance benches
       print both reads, and sign-off judges both values.
     - ``tests/test_offset.py`` holds the common source of the read after idle within 10 mV of its
       DC value as the deciding edge starts, with mismatch off, and holds both trip points on a
       behavioural stand-in whose trip point falls after an EN cycle, as ``tests/test_balance.py``
       does for the balance bench. ``make mc`` on commit 4a6185f, on the first layout, gives a
       sigma of 14.70 mV and 15.93 mV after idle at tt_1v62 and tt_1v98 against 13.19 mV and
       14.19 mV back to back over 500 samples (``doc/montecarlo.rst``). On the second layout the
       sign-off run of ``make signoff`` on commit 2f25de4 gives 14.07 mV and 15.19 mV after idle
       against 13.77 mV and 14.47 mV back to back over 40 samples.
   * - T6
     - ``parma fit``, ``parma mc``, ``parma agreement`` and ``parma weights`` started
       ``os.cpu_count()`` workers, so a run on two granted cores of an eight-core machine started
       eight ngspice processes.
     - medium
     - The worker count defaults to the CPUs that the process may run on
       (``os.sched_getaffinity``).
     - ``tests/test_workers.py`` runs ``parma mc`` in a child process narrowed to one and to two
       CPUs and requires that many workers.
   * - T7
     - Fourteen of forty single-site mutants of the project's own checks (seed 20261225) passed the
       whole suite.
     - medium
     - Each surviving site has a test with the case that the finding names. The plots of
       ``parma agreement`` and ``parma mc`` are held by tests that every plotted point and bar
       lies inside the axes.
     - Each of thirteen mutants, applied to a copy, fails at least one test of ``tests/``. The
       fourteenth, the font size of the corner titles of ``doc/montecarlo.png``, changes no
       figure, limit or table of the page and has no test, because a test would hold only the
       look of the PNG.
   * - U1
     - The density target of the third layout was ``offset_10mv`` (two fingers of 1.5 µm,
       input L 1.0 µm, latch L 0.4 µm). Its series W/L is about 2.1 a side against 12.75 on the
       hand sizing, which itself keeps only 8% of delay margin at ss_1v62, and latch fingers of
       2 × 2.04/0.25 µm already gave 414 ps on the first layout. Its latch weight was taken from
       the hand sizing, whose two pairs have equal current factors. A probe on the schematic gave
       495 ps at ss_1v62 for ``offset_10mv``, so a layout that fits it into 60 µm² says nothing of
       the sizings that the optimiser can return.
     - high
     - The bound target is a sizing with a latch L of at most 0.2 µm whose offset sigma is at most
       9.8 mV in 200 samples of the offset bench and whose delay at ss_1v62 is at most 333 ps,
       both on the schematic. ``offset_10mv`` stays as a density case and is reported with its
       delay. Four fingers of 2.25 µm at 0.2 µm gave 307 ps and 11.6 mV in 40 samples, where the
       model gives 10.0 mV, so the bound case is measured and not predicted.
     - Comes with the third layout. The bound case must be in ``tests/cases/``, with its offset and
       delay measured on the schematic by runs named on the cell page. Neither the bound case nor
       ``offset_10mv`` is in ``tests/cases/`` yet.
   * - U2
     - When the lower row of a group is the A and B exchange of the upper, each row holds a fingers
       of A and b of B, and the centroids meet only when a equals b. A least-area search offered
       one to eight fingers picks one finger for the latch PMOS pair, whose devices weigh 0.5 mV
       to 1.1 mV for a 20 mV shift, and that pair is then not ABBA. A smaller latch NMOS pair also
       needs a latch finger narrower than its input finger, which the plan did not draw.
     - high
     - Matched pairs take two, four, six or eight fingers, half in each row, and the optimiser's
       variable is the count in each row. The step in diffusion width between an input finger and
       its latch finger is drawn in both directions. The least-sizing target is
       ``tests/cases/least_layout.toml``.
     - Comes with the third layout, which must bring a case in ``tests/cases/`` for each direction
       of the step and one of four fingers, each clean in DRC and LVS, and a test that the placer
       refuses an odd count with one clear line. The second layout draws the input, latch NMOS
       and latch PMOS pairs with two fingers a device only, and ``parma/layout/cell.py`` refuses
       any other count, odd or even, with a ``LayoutError`` that names the device and its count.
       ``tests/test_layout.py`` keeps one and four fingers as a strict expected failure
       (``parma:miss:layout_finger_counts``), and its
       ``test_input_and_latch_widths_must_agree`` holds the refusal of an input finger wider or
       narrower than its latch finger. The bounds of ``tests/cases/least_layout.toml`` are under
       R8.
   * - U3
     - The plan put widths on a 5 nm grid, and the generator refuses any W or L off its 10 nm grid
       with an exception, which ends a SciPy run. Where a point can be drawn, a finite-difference
       step of about 1.5e-8 µm moves no edge of a box counted in whole nanometres, so a gradient
       method sees a zero gradient and stops at its starting point with success.
     - high
     - The optimiser works on the 10 nm grid. The placer gives the box as a continuous function of
       the sizing, with a drawability margin that is negative where it cannot draw. The result is
       rounded to the grid and confirmed with the exact box, and Optuna prunes a trial that the
       placer refuses.
     - Comes with the SciPy and Optuna stages of the optimiser (``parma:optimiser:scipy``,
       ``parma:optimiser:optuna``), which must bring a unit test that walks the optimiser's whole
       range through the placer's box, and one that holds the continuous box within one grid step
       of the exact box at the hand sizing. Today ``parma/layout/geometry.py`` refuses a W or L
       off the 10 nm grid with a ``LayoutError``, while ``parma/design.py`` reads a sizing on a
       5 nm grid. ``parma area`` gives the exact box alone, and ``tests/test_layout.py`` holds it
       equal to the drawn box for the hand sizing and ``tests/cases/least_layout.toml``.
   * - U4
     - In a clean clone ``build/`` is empty, and ``parma views`` runs before sign-off, so it has no
       figures for the parameters of the Verilog view, and a check that cannot run fails. A
       datasheet that names the commit of its runs can never equal a rebuilt one, and rebuilding
       it would bring ``make mc`` (1,000 offset runs, about 83 core minutes) into CI.
     - high
     - ``parma datasheet`` runs outside CI and writes the figures that the views use to a
       committed ``designs/NAME.figures.toml``, with a digest of the sizing, the schematic and the
       generator's sources. The ``[[rebuilt]]`` entries hold the symbol, the LEF and the Verilog
       view only, and the datasheet refuses figures whose digest differs from the committed one.
     - Comes with the datasheet and the hand-over views (``parma:datasheet``,
       ``parma:views:verilog``, ``parma:views:symbol``, ``sense_amp:lef``), which must bring a
       unit test that builds the datasheet from a stored report, and one that refuses a report
       whose digest differs. Today the one ``[[rebuilt]]`` entry of ``signoff/sense_amp.toml`` is
       the schematic netlist.
   * - U5
     - On the hand sizing at tt_1v98 the offset after idle has a mean of several millivolts and a
       sigma of 15.19 mV, so mean ± 3 sigma is not symmetric about zero. One symmetric
       ``OFFSET_MV`` then drives OUT before a die at its bound has switched. The delay of 50 mV of
       split, applied just beyond the bound, ignores that a die there regenerates from almost no
       overdrive.
     - medium
     - The Verilog view takes ``OFFSET_LO_MV`` and ``OFFSET_HI_MV`` from mean ± 3 sigma of
       ``make mc`` at the worst corner, and its delay beyond a bound from the measured curve of
       delay against split at that overdrive. The outputs are X under 10 mV of overdrive.
     - Comes with the behavioural Verilog view (``parma:views:verilog``), which must bring one
       ngspice point on each side of each bound, with the offset applied as a source on one gate,
       against the model.
   * - U6
     - The fix of R7 counted the whole supply of the two EN inverters, which also holds their own
       switching, and that belongs to the timing chain. On the hand sizing's schematic at tt_1v98
       the inverters' supply gave 39.1 fJ a cycle, of which the EN pin took 17.6 fJ, so about
       21 fJ of the energy figure was not the amplifier's.
     - medium
     - The energy bench counts the charge from VDD and the charge into the EN pin, through a 0 V
       source between the driver and the pin, over whole cycles and counting only current into
       the pin. This is the clock term C_CK·VDD²·f of equations (3) to (5). The inverters' supply
       is printed beside it as ``driver_fj`` and is not judged. The clock term of
       ``parma.estimates`` is the gate capacitance on EN, charged once a decision.
     - ``tests/test_energy.py`` on the hand sizing's schematic at tt_1v98: the pin's share is
       17.56 fJ against 17.04 fJ worked out from the model cards' gate capacitance of the tail
       and precharge devices (within 30%), the charge enters while EN is high (a source turned
       round fails this), the figure is the share of VDD plus the pin's, and two more tail
       fingers raise the pin's share within 30% of their hand figure (R7).
       ``tests/test_estimates.py`` holds the estimate's clock term within 30% of the pin's share
       (16.38 fJ against 17.56 fJ). ``signoff sim`` of the energy bench on commit a2d869b gives
       181.28 fJ and 299.29 fJ at tt_1v62 and tt_1v98 on the R and C netlist, against
       195.71 fJ and 320.98 fJ on the earlier bench (commit 4414ee6).
   * - U7
     - A random draw of 40 single-site mutants of ``parma/`` (seed 20261226) left 18 alive on
       commit 4414ee6, 12 of which change a figure, the drawn layout or a check. The commonest
       cause was ``pytest.approx`` without a tolerance, which accepts any difference under 1e-12
       absolute, so ``test_energy_by_hand`` accepted 97.2 fJ for a hand figure of 162 fJ. A
       tolerance given as ``rel=`` alone keeps that absolute floor.
     - medium
     - Every ``approx`` carries a tolerance chosen for its check. A value under 1e-9 of its unit
       (farads, joules, seconds, watts) is compared in fF, fJ, ps or µW, or with an absolute
       tolerance in its unit, so that the floor of 1e-12 does not decide. Each of the 12 survivors has a test that
       holds what it changes: the ring's contact cuts inside the ring's tap and metal, the box
       before routing equal to the union of the placed shapes, every npc box over the gate
       contacts it serves, the committed mismatch model fitted on the size table, sample sigmas
       by hand, ``parma fit --workers 1``, the energy equations and the estimate's output
       capacitance by hand, a netlist with every unit letter, the refusals of ``parma pex``
       with the supply on either end, the refusal of the equation study on a 2% change of C,
       and the bands of the agreement plot.
     - Each of the 12 mutants, applied by hand to a copy of commit 013b8d1, fails at least one
       test of ``tests/`` (the whole suite, stopped at its first failure). The six mutants that
       changed no output for the sizings of the project have no test.
   * - M1
     - A column of one port cannot show the coupling between the ports. In a stand-in column of
       16 rows, with 0.45 fF to ground and 0.3 fF to the other port's neighbouring line in each
       row, a write on the other port pulled the reference line down by 0.53 V. Without the
       coupling capacitors the write mode differed from a one-port read by under 10 mV.
     - high
     - The column of the margin study holds the pairs of both ports with their precharge, write
       drivers and amplifiers. It has a capacitor between each pair of adjacent tracks and one to
       the outer line of the neighbouring column, derived once from the kit's metal 2 sidewall
       capacitance at the pessimistic spacing until the cell is drawn.
     - Comes with the read-margin study and its two-port column, which must bring the study's
       fixture and its write mode, held against a one-port read. The 8T cell is not built yet
       (``parma:dp_cell``).
   * - M2
     - The split was taken at one instant, and the timing and data of the other port were not
       stated. A write edge, or the other port's EN and its kickback, that arrives while this port
       regenerates is then never seen.
     - high
     - The other port follows the schedule of the pattern bench, for both stored values and both
       data values. The split is taken as its least value from the rising edge of EN to the
       decision time of the delay bench.
     - Comes with the read-margin study, whose table must give one line for each mode, value and
       corner. The schedule that it follows comes with the pattern bench
       (``sense_amp:spec:pattern_errors``).
   * - M3
     - Nothing checked the result of the study, and its cost was not budgeted. One 1.8 ns
       transient of the stand-in column took 0.9 s of a core, so twelve cases a corner at 40
       samples come to 45 to 65 core minutes, against 9.5 minutes left in the CI table. A page
       run outside CI goes stale when the sizing or the timing of the pattern changes.
     - high
     - The study runs outside CI with at least 40 samples and the guard band of R10. It writes the
       least time of each corner to the figures file of U4, under a digest that covers the sizing,
       the fixture and the timing of the pattern. A unit test fails when the pattern's time from
       word line to EN is below the least time plus the stated margin.
     - Comes with the read-margin study and the figures file (``parma:datasheet``), which must
       bring that unit test and the refusal of a stale digest.
   * - M4
     - A weak sample read by both ports at once lifts its low storage node past the trip point of
       the other inverter, and its collapsed split would stand as one point in the tail of the
       distribution, so a flipped cell is folded into a sigma. The case was reasoned, with nothing
       simulated.
     - medium
     - Every sample checks its stored value after the read, and a flip fails the study with the
       sample and the corner named.
     - Comes with the read-margin study and the 8T cell (``parma:dp_cell``), which must bring a
       planted sample in ``tests/`` whose cell is sized to flip, and which the study must refuse.
   * - M5
     - The plan's energy figures (241 fJ on the schematic, the 9 fJ left for wiring, the +25 fJ
       layout target, the products of energy and sigma) were measured on the bench that counted
       the inverters' whole supply.
     - medium
     - The 0 V source sits at the cell's EN pin, and the plan's energy figures are measured again
       on the new bench before the energy row is judged.
     - ``signoff sim`` on commit a2d869b gives 219.67 fJ at tt_1v98 on the schematic (241.21 fJ
       on the earlier bench) and a rise of 79.62 fJ on the R and C netlist against the +25 fJ
       target, which is missed (``doc/sense_amp.rst``). The products of energy and sigma of the
       plan's probes were not measured again. They come with the optimiser's Pareto front, which
       reads the energy bench.
   * - E1
     - The current source of R5 senses the current into the drain terminal. In a transient that
       current also charges the drain's capacitances, so the source adds 4% of that charging
       current as well as 4% of the channel current. The precharge devices are off while the latch
       decides, so on them it adds almost nothing else: the node equations with a share of the
       channel current alone put the precharge pair's term at 0.01 to 0.04 of its simulation, and
       the input pair's at 1.36 to 1.94.
     - medium
     - The study keeps the reference of R5, as issue 17 asks, and its attempt 3 takes the share of
       the drain terminal current, as the bench applies it; attempt 2 takes the channel current
       alone and stays on the page beside it. The kit's mismatch varies only the threshold, so no
       sign-off row depends on the current-factor terms. A reference that changes the channel
       current alone is not built; it is left for a later issue.
     - ``doc/agreement.rst`` (attempts 2 and 3, ``make agreement`` on commit f0f98b2).
       ``tests/test_linear.py`` checks both forms of the share against hand figures on a ramp.
   * - E2
     - ngspice gives no intrinsic capacitances at the operating point, the first time point of a
       transient. The linearised node equations then start with charges that jump at the first
       step. On the reference sizing this put the latch-threshold term 32% to 38% under its
       simulation at 10 of its 12 points.
     - high
     - The capacitances of the second time point, which starts from the same state, stand in for
       those of the first.
     - ``tests/test_linear.py`` holds the first time point's capacitances equal to the second's.
       The deviation of qa − qb that a 3 mV latch-threshold step leaves on the reference sizing
       (tt_1v98, common mode 1.48 V) was compared with two ngspice transients, with and without
       the step: after the fix it followed ngspice within 0.12 mV up to 200 ps and within 8% at
       250 ps, where before it was 0.5 mV off at 50 ps, before EN rose. This comparison was run
       by hand on the working tree before commit 3173133 and is not kept as a test. After the fix the term lies at 0.77 to 1.19 of its
       simulation on the reference sizing.
   * - E3
     - Equation (17) gives the latch NMOS threshold a weight of 1 at every common mode and
       equation (16) put into equation (8) gives it 0, where ngspice gives 0.32 to 2.40 on the
       hand sizing and 0.62 to 7.88 on the reference sizing. The prediction that the optimiser is
       to use then misses most latch-pair and load points (60% and 40% of the points within 30%).
     - high
     - Three attempts, recorded in ``doc/agreement.rst``: a series stack held at t_m (25% and
       28%), the node equations of every device linearised along the nominal transient with
       the current factor as a share of the channel current (70% and 60%), and the same with the
       share of the drain terminal current (100% and 100%). The study and the optimiser use
       attempt 3, and the paper's equation (17) stays on the page beside it.
     - ``make agreement`` on commit f0f98b2 (``doc/agreement.rst``) and the equation study of
       every CI run; ``tests/test_agreement.py`` and ``tests/test_linear.py``.
   * - P1
     - The port table omitted the EN edge and precharge time that reads need, and said outputs fall
       with EN; the kickback row hid a miss.
     - medium
     - Stated on the port table and pending row.
     - No test; the kickback bench brings the figure.
