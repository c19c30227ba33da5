.. written by `parma agreement` from templates/agreement.rst.j2; do not edit

Offset equations against ngspice
================================

The dynamic offset of the current-controlled latch is predicted pair by pair and each
prediction is held against a simulation of the same mismatch on that pair alone. The paper's
prediction is equation (17) of "Low-Voltage Low-Power Comparator Design Techniques", section
IV.1; three further attempts follow below. The study runs at tt_1v62, tt_1v98 and at input common
modes of VDD − 500 mV, VDD − 400 mV, VDD − 300 mV, VDD − 200 mV, VDD − 100 mV, VDD. A point agrees when the prediction lies within 30% of the
simulated offset, and the target is agreement on 80% of the points of each sizing. The
study is judged on attempt 3, the best of the attempts, which is also the prediction
that the optimiser is to use.

Method
------

Every common-mode point is one ngspice process on the schematic of the sizing, so the
models are loaded once a point. EN is an ideal pulse with 20 ps edges, and OUT and OUTB drive
10 fF each. The process first takes the threshold of one finger of each pair with source and
body on its rail and the drain on the other rail (the BSIM4 threshold at that bias), and the
current factor of the input and latch NMOS devices from a straight-line fit of sqrt(Id)
over five gate voltages 50 mV apart where sqrt(Id) is steepest, as in the mismatch fit.

One nominal transient, with no split and no mismatch, then gives the figures of every
prediction. It starts from the operating point with EN low. The seed phase starts when the
input pair turns on (V_I − V_S = V_T1) and ends at t_m, when it enters the triode region
(V_A < V_I − V_T1, with V_A the mean of the series nodes and V_T1 the threshold of an input
finger at that moment). k_A·t_m is the fall of the common source V_S over the seed phase.
The regeneration phase of equations (10) and (11), in which only the latch NMOS pair pulls
the outputs, ends when the outputs fall to VDD − |V_TP| and the PMOS latch turns on. k_B is
the mean slope of V_S over it. C is the charge of the latch NMOS channel while the output
falls from its value at EN settled high to VDD − |V_TP|, over that fall. ngspice measures C
for the load capacitors of the load term, and the raw file is read again through spicelib
for the prediction; the two must agree within 2%. The transient also keeps, at every time
point, the voltage of every net and the BSIM4 conductances (gm, gds, gmbs) and terminal
capacitances of every device, which attempts 1 to 3 read.

The mismatch of each term is the paper's 8%, applied to side a (BL, qa) against side b:

* current factor: a current-controlled current source across every finger adds 4% of the
  current into the finger's drain on side b and takes 4% on side a, sensed by a 0 V source in
  its drain, so that W, the model bin, the threshold and the capacitances stay as drawn
  (design review R5);
* threshold: a source in series with the gate of side a moves it towards off by 8% of the
  nominal threshold;
* load: capacitors of +4% and −4% of C on qa and qb.

The trip point (V_BL − V_BLB at which OUT goes high) is bisected over ±800 mV
in 14 halvings, to 0.098 mV, with one transient a step that starts
from the operating point, so that no decision is remembered. A split that has not decided
after 1.2 ns is run again to 4 ns, and one that is still undecided fails the
run. The schematic is symmetric, so the trip point with no mismatch is zero.

The attempts
------------

Equation (17) as printed ends in the latch-pair threshold difference with a weight of 1 and
has no input-pair threshold term. Equation (8) gives the input-pair threshold a weight of
1 to first order, so that term is added. Put into equation (8), equation (16) cancels the
latch-pair threshold to first order; the column "(8)+(16)" gives equation (16) put into
equation (8) with no first-order step, reading the β_P2 of equation (16) as the β_I2 of
equation (15). The PMOS latch pair and the precharge pair have no term in the paper's
equations.

1. Series stack. An input finger in the triode region under a latch NMOS finger is a
   degenerated pair. Held at one operating point, a latch gate step v moves the stack current
   by v·gm_N·gds_I / (G_N + gds_I) and an input gate step by v·gm_I·G_N / (G_N + gds_I), with
   G_N = gm_N + gmbs_N + gds_N, so the latch threshold weighs gm_N·gds_I / (gm_I·G_N), the
   input current factor I_I / gm_I per unit, the latch current factor I_N·gds_I / (gm_I·G_N) and
   the load I_N·(G_N + gds_I) / (gm_I·G_N). The figures are those of BSIM4 at t_m.
2. Node equations along the transient. Equations (3), (4), (10) and (11) are the currents
   of the input and latch NMOS devices into the series nodes and the outputs. The same node
   equations are written for every device of the cell, linearised about the nominal transient
   with each device's gm, gds, gmbs and its intrinsic, overlap and junction capacitances at
   every time point, and integrated by backward Euler on the charges from the operating point
   with EN low (``parma/linear.py``). The nominal transient is the metastable one, so the
   deviation of qa − qb that a split of 1 V leaves and the one that a mismatch leaves grow
   together once the latch regenerates; the split that cancels the mismatch is the ratio of
   the two, read where the split's deviation is greatest. A threshold is a gate step of the
   device's own currents and charges, a load a capacitor, and a current factor a share of
   the channel current. ngspice gives no intrinsic or junction capacitances at the operating point, so
   those of the next time point stand in for them.
3. As 2, with the current factor as the bench applies it. The source of the bench senses
   the current into the drain terminal, which holds the current that charges the drain's
   capacitances as well as the channel current, so the share is taken of that current.

Results
-------

The figures of this page come from ``make agreement`` (``parma agreement --design designs/sense_amp.toml --design tests/cases/reference_latch.toml --corners tt_1v62,tt_1v98``), git commit f0f98b2, sizings ``designs/sense_amp.toml``, ``tests/cases/reference_latch.toml``.

.. list-table:: Points within 30%, attempt 3
   :header-rows: 1

   * - Sizing
     - Points
     - Share
     - Meets 80%
   * - ``designs/sense_amp.toml``
     - 60 of 60
     - 100%
     - yes
   * - ``tests/cases/reference_latch.toml``
     - 60 of 60
     - 100%
     - yes

.. list-table:: Attempts: share of the points within 30%, with the input-pair threshold term and without it
   :header-rows: 1

   * - Form
     - Change
     - Reason
     - sense_amp, with / without
     - reference_latch, with / without
     - Terms that still miss
   * - (17)
     - equation (17) as printed, with the input-pair threshold of equation (8)
     - the paper's prediction
     - 60% / 50%
     - 40% / 25%
     - sense_amp: latch NMOS pair current factor, latch NMOS pair threshold, latch outputs load capacitance; reference_latch: input pair current factor, latch NMOS pair current factor, latch NMOS pair threshold, latch outputs load capacitance
   * - (8)+(16)
     - equation (16) put into equation (8) without the first-order step
     - the paper's two equations before they are simplified; the latch-pair threshold cancels
     - 53% / 42%
     - 38% / 23%
     - sense_amp: latch NMOS pair current factor, latch NMOS pair threshold, latch outputs load capacitance; reference_latch: input pair current factor, latch NMOS pair current factor, latch NMOS pair threshold, latch outputs load capacitance
   * - 1
     - series stack: the input finger and the latch NMOS finger above it, linearised at t_m (gm, gds, gmbs of BSIM4)
     - an input device in the triode region under a latch NMOS device forms a degenerated pair, so a latch-pair shift should weigh as the input device's gds over its gm
     - 25% / 6%
     - 28% / 10%
     - sense_amp: input pair current factor, latch NMOS pair current factor, latch NMOS pair threshold, latch outputs load capacitance; reference_latch: input pair current factor, latch NMOS pair current factor, latch NMOS pair threshold, latch outputs load capacitance
   * - 2
     - the node equations of every device of the cell, linearised along the nominal transient and integrated from the operating point with EN low, with the current factor as a share of the channel current
     - the weights change within the seed phase and the regeneration phase, and the series nodes and the outputs start from their precharge; one operating point cannot hold that
     - 70% / 62%
     - 60% / 50%
     - sense_amp: input pair current factor, latch NMOS pair current factor; reference_latch: input pair current factor, latch NMOS pair current factor
   * - 3
     - as 2, with the current factor as the bench applies it: a share of the current into the drain terminal, which holds the charging current of the drain's capacitances as well as the channel current
     - 2 put the input and latch current-factor terms at 1.2 to 3.4 times their simulation, and the bench's source senses the current into the drain terminal, not the channel current
     - 100% / 100%
     - 100% / 100%
     - sense_amp: none; reference_latch: none

Every row of the table above comes from the same run, ``make agreement`` (``parma agreement --design designs/sense_amp.toml --design tests/cases/reference_latch.toml --corners tt_1v62,tt_1v98``), git commit f0f98b2, sizings ``designs/sense_amp.toml``, ``tests/cases/reference_latch.toml``. The
input-pair threshold term agrees by construction in every form, because a source in series with
an input gate is an input offset.

.. figure:: agreement.png

   Predicted (attempt 3) against simulated offset of every point, with the lines of
   equality and of ±30%. Made by ``make agreement`` (``parma agreement --design designs/sense_amp.toml --design tests/cases/reference_latch.toml --corners tt_1v62,tt_1v98``), git commit f0f98b2, sizings ``designs/sense_amp.toml``, ``tests/cases/reference_latch.toml``.

.. list-table:: Predicted over simulated offset, by term
   :header-rows: 1

   * - Sizing
     - Form
     - Term
     - Ratio
     - Within
   * - sense_amp
     - (17)
     - input pair current factor
     - 0.87 to 1.05
     - 12 of 12
   * - sense_amp
     - (17)
     - input pair threshold
     - 1.00 to 1.00
     - 12 of 12
   * - sense_amp
     - (17)
     - latch NMOS pair current factor
     - 0.33 to 0.77
     - 2 of 12
   * - sense_amp
     - (17)
     - latch NMOS pair threshold
     - 0.42 to 3.12
     - 3 of 12
   * - sense_amp
     - (17)
     - latch outputs load capacitance
     - 0.63 to 1.61
     - 7 of 12
   * - sense_amp
     - (8)+(16)
     - input pair current factor
     - 0.87 to 1.05
     - 12 of 12
   * - sense_amp
     - (8)+(16)
     - input pair threshold
     - 1.00 to 1.00
     - 12 of 12
   * - sense_amp
     - (8)+(16)
     - latch NMOS pair current factor
     - 0.33 to 0.77
     - 2 of 12
   * - sense_amp
     - (8)+(16)
     - latch NMOS pair threshold
     - 0.00 to 0.00
     - 0 of 12
   * - sense_amp
     - (8)+(16)
     - latch outputs load capacitance
     - 0.64 to 1.64
     - 6 of 12
   * - sense_amp
     - 1
     - input pair current factor
     - 1.51 to 1.74
     - 0 of 12
   * - sense_amp
     - 1
     - input pair threshold
     - 1.00 to 1.00
     - 12 of 12
   * - sense_amp
     - 1
     - latch NMOS pair current factor
     - 0.04 to 0.45
     - 0 of 12
   * - sense_amp
     - 1
     - latch NMOS pair threshold
     - 0.08 to 0.52
     - 0 of 12
   * - sense_amp
     - 1
     - latch outputs load capacitance
     - 0.04 to 1.54
     - 3 of 12
   * - sense_amp
     - 2
     - input pair current factor
     - 1.61 to 1.94
     - 0 of 12
   * - sense_amp
     - 2
     - input pair threshold
     - 1.00 to 1.00
     - 12 of 12
   * - sense_amp
     - 2
     - latch NMOS pair current factor
     - 1.19 to 1.54
     - 6 of 12
   * - sense_amp
     - 2
     - latch NMOS pair threshold
     - 0.86 to 0.95
     - 12 of 12
   * - sense_amp
     - 2
     - latch outputs load capacitance
     - 0.96 to 1.00
     - 12 of 12
   * - sense_amp
     - 3
     - input pair current factor
     - 0.94 to 0.97
     - 12 of 12
   * - sense_amp
     - 3
     - input pair threshold
     - 1.00 to 1.00
     - 12 of 12
   * - sense_amp
     - 3
     - latch NMOS pair current factor
     - 0.99 to 1.02
     - 12 of 12
   * - sense_amp
     - 3
     - latch NMOS pair threshold
     - 0.86 to 0.95
     - 12 of 12
   * - sense_amp
     - 3
     - latch outputs load capacitance
     - 0.96 to 1.00
     - 12 of 12
   * - reference_latch
     - (17)
     - input pair current factor
     - 0.46 to 0.83
     - 7 of 12
   * - reference_latch
     - (17)
     - input pair threshold
     - 1.00 to 1.00
     - 12 of 12
   * - reference_latch
     - (17)
     - latch NMOS pair current factor
     - 0.02 to 0.21
     - 0 of 12
   * - reference_latch
     - (17)
     - latch NMOS pair threshold
     - 0.13 to 1.61
     - 2 of 12
   * - reference_latch
     - (17)
     - latch outputs load capacitance
     - 0.13 to 1.66
     - 3 of 12
   * - reference_latch
     - (8)+(16)
     - input pair current factor
     - 0.46 to 0.83
     - 7 of 12
   * - reference_latch
     - (8)+(16)
     - input pair threshold
     - 1.00 to 1.00
     - 12 of 12
   * - reference_latch
     - (8)+(16)
     - latch NMOS pair current factor
     - 0.02 to 0.21
     - 0 of 12
   * - reference_latch
     - (8)+(16)
     - latch NMOS pair threshold
     - 0.00 to 0.00
     - 0 of 12
   * - reference_latch
     - (8)+(16)
     - latch outputs load capacitance
     - 0.13 to 1.69
     - 4 of 12
   * - reference_latch
     - 1
     - input pair current factor
     - 0.77 to 1.42
     - 5 of 12
   * - reference_latch
     - 1
     - input pair threshold
     - 1.00 to 1.00
     - 12 of 12
   * - reference_latch
     - 1
     - latch NMOS pair current factor
     - 0.01 to 0.28
     - 0 of 12
   * - reference_latch
     - 1
     - latch NMOS pair threshold
     - 0.03 to 0.40
     - 0 of 12
   * - reference_latch
     - 1
     - latch outputs load capacitance
     - 0.01 to 0.69
     - 0 of 12
   * - reference_latch
     - 2
     - input pair current factor
     - 1.36 to 1.42
     - 0 of 12
   * - reference_latch
     - 2
     - input pair threshold
     - 1.00 to 1.00
     - 12 of 12
   * - reference_latch
     - 2
     - latch NMOS pair current factor
     - 2.11 to 3.36
     - 0 of 12
   * - reference_latch
     - 2
     - latch NMOS pair threshold
     - 0.77 to 1.19
     - 12 of 12
   * - reference_latch
     - 2
     - latch outputs load capacitance
     - 0.99 to 1.04
     - 12 of 12
   * - reference_latch
     - 3
     - input pair current factor
     - 0.90 to 0.96
     - 12 of 12
   * - reference_latch
     - 3
     - input pair threshold
     - 1.00 to 1.00
     - 12 of 12
   * - reference_latch
     - 3
     - latch NMOS pair current factor
     - 0.99 to 1.06
     - 12 of 12
   * - reference_latch
     - 3
     - latch NMOS pair threshold
     - 0.77 to 1.19
     - 12 of 12
   * - reference_latch
     - 3
     - latch outputs load capacitance
     - 0.99 to 1.04
     - 12 of 12

The threshold of the latch NMOS pair moves the trip point by a weight that equation (17)
fixes at 1 at every common mode, where the simulations give 0.32 to 2.40 on sense_amp and 0.62 to 7.88 on reference_latch. Attempt 1 gives
0.14 to 0.23 on sense_amp and 0.18 to 0.25 on reference_latch at t_m, where the input devices have only just left saturation, so a
single operating point cannot carry the weight. Attempt 3 gives 0.30 to 2.14 on sense_amp and 0.56 to 8.94 on reference_latch.

Between attempts 2 and 3 only the form of the current factor changes. Over the points of both
sizings, attempt 2 puts the input-pair current-factor term at 1.36 to 1.94 of its
simulation and the precharge pair's at 0.01 to 0.04, where attempt 3 gives
0.90 to 0.97 and 0.96 to 1.08. The precharge devices are off while the latch
decides, so nearly all of what the bench's source adds on them is 4% of the charging current
of their drains: the simulated current-factor terms of design review R5 hold that current
as well as a change of the current factor.

Sizing ``designs/sense_amp.toml``
---------------------------------

.. list-table:: Offset of each term in mV: equation (17) / attempt 3 / ngspice
   :header-rows: 1

   * - Corner
     - V_I (V)
     - In (18)
     - input pair current factor
     - input pair threshold
     - latch NMOS pair current factor
     - latch NMOS pair threshold
     - latch outputs load capacitance
   * - tt_1v62
     - 1.12
     - yes
     - +6.43 / +6.55 / +6.79
     - +55.59 / +55.59 / +55.62
     - +2.21 / +2.93 / +2.88
     - +55.59 / +16.65 / +17.82
     - +8.63 / +5.53 / +5.71
   * - tt_1v62
     - 1.22
     - yes
     - +6.55 / +7.25 / +7.57
     - +55.59 / +55.59 / +55.62
     - +2.93 / +4.05 / +4.05
     - +55.59 / +23.70 / +25.83
     - +9.48 / +7.09 / +7.28
   * - tt_1v62
     - 1.32
     - yes
     - +8.69 / +7.89 / +8.25
     - +55.59 / +55.59 / +55.62
     - +3.60 / +5.37 / +5.42
     - +55.59 / +33.79 / +37.45
     - +12.29 / +9.22 / +9.52
   * - tt_1v62
     - 1.42
     - yes
     - +8.81 / +8.49 / +9.03
     - +55.59 / +55.59 / +55.62
     - +4.16 / +6.99 / +7.08
     - +55.59 / +48.54 / +55.03
     - +12.97 / +12.18 / +12.74
   * - tt_1v62
     - 1.52
     - yes
     - +8.69 / +9.14 / +9.72
     - +55.59 / +55.59 / +55.62
     - +4.63 / +9.18 / +9.13
     - +55.59 / +71.04 / +82.28
     - +13.32 / +16.50 / +16.94
   * - tt_1v62
     - 1.62
     - no
     - +10.59 / +10.28 / +10.99
     - +55.59 / +55.59 / +55.62
     - +5.04 / +13.18 / +13.33
     - +55.59 / +115.69 / +133.15
     - +15.63 / +24.11 / +24.66
   * - tt_1v98
     - 1.48
     - yes
     - +10.97 / +10.70 / +10.99
     - +55.26 / +55.26 / +55.22
     - +3.11 / +7.02 / +6.98
     - +55.26 / +27.63 / +28.96
     - +14.08 / +8.60 / +8.74
   * - tt_1v98
     - 1.58
     - yes
     - +11.22 / +11.26 / +11.67
     - +55.26 / +55.26 / +55.22
     - +3.91 / +8.58 / +8.54
     - +55.26 / +35.71 / +37.65
     - +15.13 / +10.38 / +10.60
   * - tt_1v98
     - 1.68
     - yes
     - +11.32 / +11.73 / +12.16
     - +55.26 / +55.26 / +55.22
     - +4.68 / +10.27 / +10.21
     - +55.26 / +46.04 / +48.88
     - +16.00 / +12.55 / +12.74
   * - tt_1v98
     - 1.78
     - yes
     - +11.12 / +12.19 / +12.65
     - +55.26 / +55.26 / +55.22
     - +5.29 / +12.25 / +12.06
     - +55.26 / +59.92 / +65.48
     - +16.41 / +15.31 / +15.38
   * - tt_1v98
     - 1.88
     - yes
     - +13.98 / +12.80 / +13.43
     - +55.26 / +55.26 / +55.22
     - +5.85 / +14.88 / +14.60
     - +55.26 / +79.85 / +88.53
     - +19.83 / +19.12 / +19.19
   * - tt_1v98
     - 1.98
     - no
     - +13.45 / +14.11 / +14.89
     - +55.26 / +55.26 / +55.22
     - +6.30 / +19.55 / +19.38
     - +55.26 / +118.07 / +131.01
     - +19.75 / +25.55 / +25.83

.. list-table:: Pairs that the paper's equations leave out, and the rms sum of equation (19), in mV: attempt 3 / ngspice
   :header-rows: 1

   * - Corner
     - V_I (V)
     - latch PMOS pair current factor
     - latch PMOS pair threshold
     - precharge pair current factor
     - precharge pair threshold
     - rms, predicted
     - rms, simulated
   * - tt_1v62
     - 1.12
     - -0.58 / -0.63
     - -0.85 / -0.83
     - -0.79 / -0.73
     - -0.40 / -0.34
     - 58.75
     - 59.16
   * - tt_1v62
     - 1.22
     - -0.70 / -0.73
     - -0.81 / -0.83
     - -1.07 / -1.12
     - -0.55 / -0.44
     - 61.43
     - 62.37
   * - tt_1v62
     - 1.32
     - -0.88 / -0.93
     - -0.83 / -0.83
     - -1.49 / -1.51
     - -0.77 / -0.63
     - 66.43
     - 68.47
   * - tt_1v62
     - 1.42
     - -1.12 / -1.22
     - -0.91 / -1.03
     - -2.07 / -2.10
     - -1.08 / -0.93
     - 75.65
     - 80.15
   * - tt_1v62
     - 1.52
     - -1.50 / -1.51
     - -1.06 / -1.12
     - -2.96 / -2.88
     - -1.55 / -1.32
     - 92.69
     - 101.69
   * - tt_1v62
     - 1.62
     - -2.16 / -2.29
     - -1.38 / -1.51
     - -4.51 / -4.44
     - -2.39 / -2.10
     - 131.79
     - 147.52
   * - tt_1v98
     - 1.48
     - -1.37 / -1.42
     - -1.44 / -1.51
     - -1.71 / -1.61
     - -0.68 / -0.54
     - 63.73
     - 64.35
   * - tt_1v98
     - 1.58
     - -1.55 / -1.71
     - -1.45 / -1.51
     - -2.15 / -2.10
     - -0.87 / -0.63
     - 68.17
     - 69.27
   * - tt_1v98
     - 1.68
     - -1.78 / -1.90
     - -1.50 / -1.61
     - -2.70 / -2.59
     - -1.10 / -0.83
     - 74.75
     - 76.59
   * - tt_1v98
     - 1.78
     - -2.11 / -2.20
     - -1.60 / -1.71
     - -3.44 / -3.17
     - -1.41 / -1.03
     - 84.83
     - 88.87
   * - tt_1v98
     - 1.88
     - -2.54 / -2.69
     - -1.78 / -1.90
     - -4.48 / -4.15
     - -1.84 / -1.42
     - 101.04
     - 108.07
   * - tt_1v98
     - 1.98
     - -3.31 / -3.47
     - -2.16 / -2.39
     - -6.22 / -5.81
     - -2.58 / -2.00
     - 135.21
     - 146.74

.. list-table:: Nominal figures
   :header-rows: 1

   * - Corner
     - V_I (V)
     - t_m (ps)
     - k_A·t_m (mV)
     - k_B (V/ns)
     - C (fF)
     - β_I (mA/V²)
     - β_N (mA/V²)
     - V_T1 (mV)
     - V_TN (mV)
   * - tt_1v62
     - 1.12
     - 39.0
     - 161
     - 1.67
     - 4.469
     - 4.902
     - 4.902
     - 695
     - 695
   * - tt_1v62
     - 1.22
     - 27.0
     - 164
     - 2.95
     - 4.455
     - 4.902
     - 4.902
     - 695
     - 695
   * - tt_1v62
     - 1.32
     - 22.0
     - 217
     - 4.46
     - 4.449
     - 4.902
     - 4.902
     - 695
     - 695
   * - tt_1v62
     - 1.42
     - 18.0
     - 220
     - 5.97
     - 4.446
     - 4.902
     - 4.902
     - 695
     - 695
   * - tt_1v62
     - 1.52
     - 15.0
     - 217
     - 7.40
     - 4.442
     - 4.902
     - 4.902
     - 695
     - 695
   * - tt_1v62
     - 1.62
     - 14.0
     - 265
     - 8.78
     - 4.435
     - 4.902
     - 4.902
     - 695
     - 695
   * - tt_1v98
     - 1.48
     - 18.0
     - 274
     - 4.25
     - 3.527
     - 4.969
     - 4.969
     - 691
     - 691
   * - tt_1v98
     - 1.58
     - 15.0
     - 281
     - 6.69
     - 3.551
     - 4.969
     - 4.969
     - 691
     - 691
   * - tt_1v98
     - 1.68
     - 13.0
     - 283
     - 9.48
     - 3.580
     - 4.969
     - 4.969
     - 691
     - 691
   * - tt_1v98
     - 1.78
     - 11.0
     - 278
     - 12.05
     - 3.605
     - 4.969
     - 4.969
     - 691
     - 691
   * - tt_1v98
     - 1.88
     - 11.0
     - 349
     - 14.67
     - 3.624
     - 4.969
     - 4.969
     - 691
     - 691
   * - tt_1v98
     - 1.98
     - 10.0
     - 336
     - 16.95
     - 3.636
     - 4.969
     - 4.969
     - 691
     - 691

Attempt 3 misses no point of this sizing.

Sizing ``tests/cases/reference_latch.toml``
-------------------------------------------

.. list-table:: Offset of each term in mV: equation (17) / attempt 3 / ngspice
   :header-rows: 1

   * - Corner
     - V_I (V)
     - In (18)
     - input pair current factor
     - input pair threshold
     - latch NMOS pair current factor
     - latch NMOS pair threshold
     - latch outputs load capacitance
   * - tt_1v62
     - 1.12
     - yes
     - +5.36 / +6.67 / +6.98
     - +58.42 / +58.42 / +58.45
     - +1.60 / +7.46 / +7.47
     - +49.14 / +27.64 / +30.62
     - +6.96 / +6.76 / +6.79
   * - tt_1v62
     - 1.22
     - yes
     - +5.22 / +7.53 / +7.96
     - +58.42 / +58.42 / +58.45
     - +1.99 / +10.49 / +10.40
     - +49.14 / +45.69 / +51.81
     - +7.20 / +10.63 / +10.69
   * - tt_1v62
     - 1.32
     - yes
     - +6.80 / +8.35 / +8.94
     - +58.42 / +58.42 / +58.45
     - +2.32 / +14.63 / +14.40
     - +49.14 / +73.58 / +86.77
     - +9.12 / +16.62 / +16.65
   * - tt_1v62
     - 1.42
     - yes
     - +6.63 / +9.15 / +9.91
     - +58.42 / +58.42 / +58.45
     - +2.60 / +20.45 / +20.07
     - +49.14 / +115.92 / +146.04
     - +9.23 / +25.60 / +25.63
   * - tt_1v62
     - 1.52
     - yes
     - +8.17 / +10.19 / +11.28
     - +58.42 / +58.42 / +58.45
     - +2.81 / +29.82 / +29.35
     - +49.14 / +188.11 / +244.97
     - +10.98 / +40.00 / +40.28
   * - tt_1v62
     - 1.62
     - yes
     - +7.06 / +14.04 / +15.38
     - +58.42 / +58.42 / +58.45
     - +3.00 / +58.25 / +56.79
     - +49.14 / +416.93 / +387.26
     - +10.06 / +79.32 / +77.29
   * - tt_1v98
     - 1.48
     - yes
     - +9.41 / +10.75 / +11.38
     - +58.42 / +58.42 / +58.45
     - +1.36 / +21.51 / +21.53
     - +49.13 / +48.18 / +52.88
     - +10.76 / +6.51 / +6.49
   * - tt_1v98
     - 1.58
     - yes
     - +9.39 / +11.48 / +12.26
     - +58.42 / +58.42 / +58.45
     - +1.76 / +27.55 / +27.59
     - +49.13 / +67.84 / +75.54
     - +11.15 / +9.27 / +9.23
   * - tt_1v98
     - 1.68
     - yes
     - +10.60 / +12.16 / +13.13
     - +58.42 / +58.42 / +58.45
     - +2.08 / +35.24 / +34.91
     - +49.13 / +94.44 / +108.45
     - +12.69 / +13.22 / +13.04
   * - tt_1v98
     - 1.78
     - yes
     - +10.30 / +12.88 / +14.11
     - +58.42 / +58.42 / +58.45
     - +2.37 / +45.47 / +45.26
     - +49.13 / +131.31 / +161.38
     - +12.67 / +18.67 / +18.21
   * - tt_1v98
     - 1.88
     - yes
     - +9.51 / +14.41 / +15.97
     - +58.42 / +58.42 / +58.45
     - +2.53 / +63.25 / +63.72
     - +49.13 / +200.49 / +246.14
     - +12.04 / +27.58 / +27.00
   * - tt_1v98
     - 1.98
     - yes
     - +11.16 / +21.10 / +23.19
     - +58.42 / +58.42 / +58.45
     - +2.70 / +120.55 / +114.01
     - +49.13 / +439.42 / +369.29
     - +13.85 / +53.88 / +52.00

.. list-table:: Pairs that the paper's equations leave out, and the rms sum of equation (19), in mV: attempt 3 / ngspice
   :header-rows: 1

   * - Corner
     - V_I (V)
     - latch PMOS pair current factor
     - latch PMOS pair threshold
     - precharge pair current factor
     - precharge pair threshold
     - rms, predicted
     - rms, simulated
   * - tt_1v62
     - 1.12
     - -3.34 / -3.47
     - -11.38 / -10.89
     - -1.43 / -1.42
     - -0.68 / -0.63
     - 66.75
     - 68.10
   * - tt_1v62
     - 1.22
     - -5.19 / -5.32
     - -17.48 / -16.75
     - -2.30 / -2.29
     - -1.09 / -1.03
     - 78.07
     - 81.86
   * - tt_1v62
     - 1.32
     - -7.98 / -8.15
     - -26.64 / -25.44
     - -3.62 / -3.56
     - -1.72 / -1.51
     - 100.58
     - 110.63
   * - tt_1v62
     - 1.42
     - -12.09 / -12.26
     - -40.16 / -38.53
     - -5.60 / -5.42
     - -2.66 / -2.39
     - 140.28
     - 166.05
   * - tt_1v62
     - 1.52
     - -18.70 / -18.90
     - -61.75 / -60.11
     - -8.79 / -8.54
     - -4.18 / -3.76
     - 213.19
     - 264.75
   * - tt_1v62
     - 1.62
     - -36.90 / -36.77
     - -121.35 / -110.99
     - -17.54 / -16.65
     - -8.35 / -7.28
     - 448.47
     - 420.50
   * - tt_1v98
     - 1.48
     - -14.46 / -14.89
     - -30.15 / -29.05
     - -3.90 / -3.76
     - -1.44 / -1.22
     - 86.23
     - 89.05
   * - tt_1v98
     - 1.58
     - -19.46 / -19.97
     - -40.42 / -39.11
     - -5.36 / -5.22
     - -1.98 / -1.61
     - 104.65
     - 109.89
   * - tt_1v98
     - 1.68
     - -26.03 / -26.42
     - -53.90 / -52.00
     - -7.30 / -6.88
     - -2.70 / -2.20
     - 131.72
     - 142.10
   * - tt_1v98
     - 1.78
     - -34.92 / -35.50
     - -72.12 / -70.85
     - -9.94 / -9.42
     - -3.69 / -2.98
     - 172.09
     - 196.00
   * - tt_1v98
     - 1.88
     - -49.89 / -50.93
     - -102.64 / -103.56
     - -14.38 / -13.43
     - -5.34 / -4.35
     - 249.19
     - 287.34
   * - tt_1v98
     - 1.98
     - -95.15 / -92.72
     - -195.65 / -172.02
     - -27.69 / -25.83
     - -10.30 / -8.25
     - 503.29
     - 441.54

.. list-table:: Nominal figures
   :header-rows: 1

   * - Corner
     - V_I (V)
     - t_m (ps)
     - k_A·t_m (mV)
     - k_B (V/ns)
     - C (fF)
     - β_I (mA/V²)
     - β_N (mA/V²)
     - V_T1 (mV)
     - V_TN (mV)
   * - tt_1v62
     - 1.12
     - 48.0
     - 134
     - 2.47
     - 2.584
     - 8.029
     - 1.921
     - 730
     - 614
   * - tt_1v62
     - 1.22
     - 34.0
     - 130
     - 3.90
     - 2.541
     - 8.029
     - 1.921
     - 730
     - 614
   * - tt_1v62
     - 1.32
     - 27.0
     - 170
     - 5.33
     - 2.537
     - 8.029
     - 1.921
     - 730
     - 614
   * - tt_1v62
     - 1.42
     - 22.0
     - 166
     - 6.69
     - 2.543
     - 8.029
     - 1.921
     - 730
     - 614
   * - tt_1v62
     - 1.52
     - 18.0
     - 204
     - 7.77
     - 2.549
     - 8.029
     - 1.921
     - 730
     - 614
   * - tt_1v62
     - 1.62
     - 15.0
     - 176
     - 8.89
     - 2.549
     - 8.029
     - 1.921
     - 730
     - 614
   * - tt_1v98
     - 1.48
     - 21.5
     - 235
     - 5.15
     - 0.957
     - 8.574
     - 1.940
     - 730
     - 614
   * - tt_1v98
     - 1.58
     - 18.5
     - 235
     - 8.33
     - 0.997
     - 8.574
     - 1.940
     - 730
     - 614
   * - tt_1v98
     - 1.68
     - 16.0
     - 265
     - 11.08
     - 1.051
     - 8.574
     - 1.940
     - 730
     - 614
   * - tt_1v98
     - 1.78
     - 14.0
     - 258
     - 13.66
     - 1.097
     - 8.574
     - 1.940
     - 730
     - 614
   * - tt_1v98
     - 1.88
     - 11.0
     - 238
     - 15.17
     - 1.129
     - 8.574
     - 1.940
     - 730
     - 614
   * - tt_1v98
     - 1.98
     - 10.0
     - 279
     - 16.93
     - 1.151
     - 8.574
     - 1.940
     - 730
     - 614

Attempt 3 misses no point of this sizing.

Input common-mode window
------------------------

Equation (18) puts the input common mode between V_SS + V_TI and VDD − V_TN + V_TI, the range
in which the input pair starts in saturation. Its lower edge is held against the lowest
bitline common mode at which the latch still decides a split of 50 mV (OUT high
and OUTB low by more than VDD / 2) within 2 ns from the start of EN's rising edge. That common mode
is bisected in 12 halvings between 0 V and VDD, each step one transient from the
operating point with EN low, in one ngspice process for each sizing and corner. V_TI is the
input finger's threshold with source and body on VSS, as above. A difference of more than
100 mV is a miss.

.. list-table:: Lowest common mode that decides, against equation (18)
   :header-rows: 1

   * - Sizing
     - Corner
     - V_TI (mV)
     - Equation (18) (V)
     - Simulated (V)
     - Difference (mV)
     - Within 100 mV
   * - sense_amp
     - tt_1v62
     - 695
     - 0.695
     - 0.647
     - -48
     - yes
   * - sense_amp
     - tt_1v98
     - 691
     - 0.691
     - 0.650
     - -41
     - yes
   * - reference_latch
     - tt_1v62
     - 730
     - 0.730
     - 0.646
     - -84
     - yes
   * - reference_latch
     - tt_1v98
     - 730
     - 0.730
     - 0.649
     - -82
     - yes

The simulated edge lies within 100 mV of equation (18) on every sizing and corner.
