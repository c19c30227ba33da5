.. written by `parma agreement`; do not edit

Offset equations against ngspice
================================

The dynamic offset of the current-controlled latch is predicted pair by pair with equation
(17) of "Low-Voltage Low-Power Comparator Design Techniques", section IV.1, and each
prediction is held against a simulation of the same mismatch on that pair alone. The study
runs at tt_1v62, tt_1v98 and at input common modes of VDD − 500 mV, VDD − 400 mV, VDD − 300 mV, VDD − 200 mV, VDD − 100 mV, VDD. A point agrees
when the prediction lies within 30% of the simulated offset, and the target is
agreement on 80% of the points of each sizing.

Method
------

Every common-mode point is one ngspice process on the schematic of the sizing, so the
models are loaded once a point. EN is an ideal pulse with 20 ps edges, and OUT and OUTB drive
10 fF each. The process first takes the threshold of one finger of each pair with source and
body on its rail and the drain on the other rail (the BSIM4 threshold at that bias), and the
current factor of the input and latch NMOS devices from a straight-line fit of sqrt(Id)
over five gate voltages 50 mV apart where sqrt(Id) is steepest, as in the mismatch fit.

One nominal transient then gives the figures of the equation. The seed phase starts when
the input pair turns on (V_I − V_S = V_T1) and ends at t_m, when it enters the triode region
(V_A < V_I − V_T1, with V_A the mean of the series nodes and V_T1 the threshold of an input
finger at that moment). k_A·t_m is the fall of the common source V_S over the seed phase.
The regeneration phase of equations (10) and (11), in which only the latch NMOS pair pulls
the outputs, ends when the outputs fall to VDD − |V_TP| and the PMOS latch turns on. k_B is
the mean slope of V_S over it. C is the charge of the latch NMOS channel while the output
falls from its value at EN settled high to VDD − |V_TP|, over that fall. ngspice measures C
for the load capacitors of the load term, and the raw file is read again through spicelib
for the prediction; the two must agree within 2%.

The mismatch of each term is the paper's 8%, applied to side a (BL, qa) against side b:

* current factor: a current-controlled current source across every finger adds 4% of the
  finger's own channel current on side b and takes 4% on side a, sensed by a 0 V source in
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

Equation (17) as printed ends in the latch-pair threshold difference with a weight of 1 and
has no input-pair threshold term. Equation (8) gives the input-pair threshold a weight of
1 to first order, so that term is added. Put into equation (8), equation (16) cancels the
latch-pair threshold to first order; the printed weight of 1 is kept for the prediction,
and the column "(8)+(16)" gives equation (16) put into equation (8) with no first-order
step, reading the β_P2 of equation (16) as the β_I2 of equation (15). The PMOS latch pair
and the precharge pair have no term in the equations. Their offsets are simulated with the
same 8%, shown, and put into the rms sum of equation (19) as simulated values.

Results
-------

The figures of this page come from ``make agreement`` (``parma agreement --design designs/sense_amp.toml --design tests/cases/reference_latch.toml --corners tt_1v62,tt_1v98``), git commit af4603f, sizings ``designs/sense_amp.toml``, ``tests/cases/reference_latch.toml``.

.. list-table:: Points within 30%
   :header-rows: 1

   * - Sizing
     - Points
     - Share
     - Meets 80%
   * - ``designs/sense_amp.toml``
     - 36 of 60
     - 60%
     - no
   * - ``tests/cases/reference_latch.toml``
     - 24 of 60
     - 40%
     - no

.. figure:: agreement.png

   Predicted against simulated offset of every point, with the lines of equality and of
   ±30%. Made by ``make agreement`` (``parma agreement --design designs/sense_amp.toml --design tests/cases/reference_latch.toml --corners tt_1v62,tt_1v98``), git commit af4603f, sizings ``designs/sense_amp.toml``, ``tests/cases/reference_latch.toml``.

.. list-table:: Predicted over simulated offset, by term
   :header-rows: 1

   * - Sizing
     - Term
     - Ratio
     - Within
   * - sense_amp
     - input pair current factor
     - 0.87 to 1.05
     - 12 of 12
   * - sense_amp
     - input pair threshold
     - 1.00 to 1.00
     - 12 of 12
   * - sense_amp
     - latch NMOS pair current factor
     - 0.33 to 0.77
     - 2 of 12
   * - sense_amp
     - latch NMOS pair threshold
     - 0.42 to 3.12
     - 3 of 12
   * - sense_amp
     - latch outputs load capacitance
     - 0.63 to 1.61
     - 7 of 12
   * - reference_latch
     - input pair current factor
     - 0.46 to 0.83
     - 7 of 12
   * - reference_latch
     - input pair threshold
     - 1.00 to 1.00
     - 12 of 12
   * - reference_latch
     - latch NMOS pair current factor
     - 0.02 to 0.21
     - 0 of 12
   * - reference_latch
     - latch NMOS pair threshold
     - 0.13 to 1.61
     - 2 of 12
   * - reference_latch
     - latch outputs load capacitance
     - 0.13 to 1.66
     - 3 of 12

The threshold of the latch NMOS pair moves the trip point by a weight that equation (17)
fixes at 1 at every common mode, where the simulations give 0.32 to 2.40 on sense_amp and 0.62 to 7.88 on reference_latch.
The equations have no term that could follow this, so these points miss wherever the weight
is far from 1. The ratios above show how far the current-factor term of the latch NMOS pair
lies from its simulation.

Sizing ``designs/sense_amp.toml``
---------------------------------

.. list-table:: Offset of each term in mV: equation (17) / (8)+(16) / ngspice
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
     - +6.43 / +6.43 / +6.79
     - +55.59 / +55.59 / +55.62
     - +2.21 / +2.21 / +2.88
     - +55.59 / +0.00 / +17.82 (miss)
     - +8.63 / +8.77 / +5.71 (miss)
   * - tt_1v62
     - 1.22
     - yes
     - +6.55 / +6.55 / +7.57
     - +55.59 / +55.59 / +55.62
     - +2.93 / +2.93 / +4.05
     - +55.59 / +0.00 / +25.83 (miss)
     - +9.48 / +9.61 / +7.28 (miss)
   * - tt_1v62
     - 1.32
     - yes
     - +8.69 / +8.70 / +8.25
     - +55.59 / +55.59 / +55.62
     - +3.60 / +3.60 / +5.42 (miss)
     - +55.59 / +0.00 / +37.45 (miss)
     - +12.29 / +12.47 / +9.52
   * - tt_1v62
     - 1.42
     - yes
     - +8.81 / +8.81 / +9.03
     - +55.59 / +55.59 / +55.62
     - +4.16 / +4.16 / +7.08 (miss)
     - +55.59 / +0.00 / +55.03
     - +12.97 / +13.15 / +12.74
   * - tt_1v62
     - 1.52
     - yes
     - +8.69 / +8.69 / +9.72
     - +55.59 / +55.59 / +55.62
     - +4.63 / +4.64 / +9.13 (miss)
     - +55.59 / +0.00 / +82.28 (miss)
     - +13.32 / +13.50 / +16.94
   * - tt_1v62
     - 1.62
     - no
     - +10.59 / +10.59 / +10.99
     - +55.59 / +55.59 / +55.62
     - +5.04 / +5.04 / +13.33 (miss)
     - +55.59 / +0.00 / +133.15 (miss)
     - +15.63 / +15.85 / +24.66 (miss)
   * - tt_1v98
     - 1.48
     - yes
     - +10.97 / +10.98 / +10.99
     - +55.26 / +55.26 / +55.22
     - +3.11 / +3.11 / +6.98 (miss)
     - +55.26 / +0.00 / +28.96 (miss)
     - +14.08 / +14.31 / +8.74 (miss)
   * - tt_1v98
     - 1.58
     - yes
     - +11.22 / +11.23 / +11.67
     - +55.26 / +55.26 / +55.22
     - +3.91 / +3.91 / +8.54 (miss)
     - +55.26 / +0.00 / +37.65 (miss)
     - +15.13 / +15.37 / +10.60 (miss)
   * - tt_1v98
     - 1.68
     - yes
     - +11.32 / +11.33 / +12.16
     - +55.26 / +55.26 / +55.22
     - +4.68 / +4.68 / +10.21 (miss)
     - +55.26 / +0.00 / +48.88
     - +16.00 / +16.23 / +12.74
   * - tt_1v98
     - 1.78
     - yes
     - +11.12 / +11.12 / +12.65
     - +55.26 / +55.26 / +55.22
     - +5.29 / +5.29 / +12.06 (miss)
     - +55.26 / +0.00 / +65.48
     - +16.41 / +16.64 / +15.38
   * - tt_1v98
     - 1.88
     - yes
     - +13.98 / +13.98 / +13.43
     - +55.26 / +55.26 / +55.22
     - +5.85 / +5.85 / +14.60 (miss)
     - +55.26 / +0.00 / +88.53 (miss)
     - +19.83 / +20.12 / +19.19
   * - tt_1v98
     - 1.98
     - no
     - +13.45 / +13.46 / +14.89
     - +55.26 / +55.26 / +55.22
     - +6.30 / +6.30 / +19.38 (miss)
     - +55.26 / +0.00 / +131.01 (miss)
     - +19.75 / +20.03 / +25.83

.. list-table:: Simulated-only pairs and the rms sum of equation (19), in mV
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
     - -0.63
     - -0.83
     - -0.73
     - -0.34
     - 79.39
     - 59.16
   * - tt_1v62
     - 1.22
     - -0.73
     - -0.83
     - -1.03
     - -0.44
     - 79.52
     - 62.36
   * - tt_1v62
     - 1.32
     - -0.93
     - -0.83
     - -1.51
     - -0.63
     - 80.15
     - 68.47
   * - tt_1v62
     - 1.42
     - -1.22
     - -1.03
     - -2.10
     - -0.93
     - 80.32
     - 80.15
   * - tt_1v62
     - 1.52
     - -1.51
     - -1.12
     - -2.88
     - -1.32
     - 80.43
     - 101.69
   * - tt_1v62
     - 1.62
     - -2.29
     - -1.51
     - -4.44
     - -2.00
     - 81.20
     - 147.52
   * - tt_1v98
     - 1.48
     - -1.42
     - -1.51
     - -1.61
     - -0.54
     - 80.27
     - 64.35
   * - tt_1v98
     - 1.58
     - -1.71
     - -1.51
     - -2.10
     - -0.63
     - 80.55
     - 69.27
   * - tt_1v98
     - 1.68
     - -1.90
     - -1.61
     - -2.59
     - -0.83
     - 80.79
     - 76.59
   * - tt_1v98
     - 1.78
     - -2.20
     - -1.71
     - -3.17
     - -1.03
     - 80.91
     - 88.87
   * - tt_1v98
     - 1.88
     - -2.69
     - -1.90
     - -4.15
     - -1.42
     - 82.22
     - 108.07
   * - tt_1v98
     - 1.98
     - -3.47
     - -2.39
     - -5.81
     - -1.90
     - 82.30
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

Misses:

* tt_1v62, 1.12 V, latch NMOS pair threshold: predicted +55.59 mV, simulated +17.82 mV (+212%)
* tt_1v62, 1.12 V, latch outputs load capacitance: predicted +8.63 mV, simulated +5.71 mV (+51%)
* tt_1v62, 1.22 V, latch NMOS pair threshold: predicted +55.59 mV, simulated +25.83 mV (+115%)
* tt_1v62, 1.22 V, latch outputs load capacitance: predicted +9.48 mV, simulated +7.28 mV (+30%)
* tt_1v62, 1.32 V, latch NMOS pair current factor: predicted +3.60 mV, simulated +5.42 mV (-34%)
* tt_1v62, 1.32 V, latch NMOS pair threshold: predicted +55.59 mV, simulated +37.45 mV (+48%)
* tt_1v62, 1.42 V, latch NMOS pair current factor: predicted +4.16 mV, simulated +7.08 mV (-41%)
* tt_1v62, 1.52 V, latch NMOS pair current factor: predicted +4.63 mV, simulated +9.13 mV (-49%)
* tt_1v62, 1.52 V, latch NMOS pair threshold: predicted +55.59 mV, simulated +82.28 mV (-32%)
* tt_1v62, 1.62 V, latch NMOS pair current factor: predicted +5.04 mV, simulated +13.33 mV (-62%)
* tt_1v62, 1.62 V, latch NMOS pair threshold: predicted +55.59 mV, simulated +133.15 mV (-58%)
* tt_1v62, 1.62 V, latch outputs load capacitance: predicted +15.63 mV, simulated +24.66 mV (-37%)
* tt_1v98, 1.48 V, latch NMOS pair current factor: predicted +3.11 mV, simulated +6.98 mV (-56%)
* tt_1v98, 1.48 V, latch NMOS pair threshold: predicted +55.26 mV, simulated +28.96 mV (+91%)
* tt_1v98, 1.48 V, latch outputs load capacitance: predicted +14.08 mV, simulated +8.74 mV (+61%)
* tt_1v98, 1.58 V, latch NMOS pair current factor: predicted +3.91 mV, simulated +8.54 mV (-54%)
* tt_1v98, 1.58 V, latch NMOS pair threshold: predicted +55.26 mV, simulated +37.65 mV (+47%)
* tt_1v98, 1.58 V, latch outputs load capacitance: predicted +15.13 mV, simulated +10.60 mV (+43%)
* tt_1v98, 1.68 V, latch NMOS pair current factor: predicted +4.68 mV, simulated +10.21 mV (-54%)
* tt_1v98, 1.78 V, latch NMOS pair current factor: predicted +5.29 mV, simulated +12.06 mV (-56%)
* tt_1v98, 1.88 V, latch NMOS pair current factor: predicted +5.85 mV, simulated +14.60 mV (-60%)
* tt_1v98, 1.88 V, latch NMOS pair threshold: predicted +55.26 mV, simulated +88.53 mV (-38%)
* tt_1v98, 1.98 V, latch NMOS pair current factor: predicted +6.30 mV, simulated +19.38 mV (-67%)
* tt_1v98, 1.98 V, latch NMOS pair threshold: predicted +55.26 mV, simulated +131.01 mV (-58%)

Sizing ``tests/cases/reference_latch.toml``
-------------------------------------------

.. list-table:: Offset of each term in mV: equation (17) / (8)+(16) / ngspice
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
     - +5.36 / +5.36 / +6.98
     - +58.42 / +58.42 / +58.45
     - +1.60 / +1.60 / +7.47 (miss)
     - +49.14 / +0.00 / +30.62 (miss)
     - +6.96 / +7.07 / +6.79
   * - tt_1v62
     - 1.22
     - yes
     - +5.22 / +5.22 / +7.96 (miss)
     - +58.42 / +58.42 / +58.45
     - +1.99 / +1.99 / +10.40 (miss)
     - +49.14 / +0.00 / +51.81
     - +7.20 / +7.31 / +10.69 (miss)
   * - tt_1v62
     - 1.32
     - yes
     - +6.80 / +6.80 / +8.94
     - +58.42 / +58.42 / +58.45
     - +2.32 / +2.32 / +14.40 (miss)
     - +49.14 / +0.00 / +86.77 (miss)
     - +9.12 / +9.26 / +16.65 (miss)
   * - tt_1v62
     - 1.42
     - yes
     - +6.63 / +6.63 / +9.91 (miss)
     - +58.42 / +58.42 / +58.45
     - +2.60 / +2.60 / +20.07 (miss)
     - +49.14 / +0.00 / +146.04 (miss)
     - +9.23 / +9.37 / +25.63 (miss)
   * - tt_1v62
     - 1.52
     - yes
     - +8.17 / +8.18 / +11.28
     - +58.42 / +58.42 / +58.45
     - +2.81 / +2.81 / +29.35 (miss)
     - +49.14 / +0.00 / +244.97 (miss)
     - +10.98 / +11.15 / +40.28 (miss)
   * - tt_1v62
     - 1.62
     - yes
     - +7.06 / +7.06 / +15.38 (miss)
     - +58.42 / +58.42 / +58.45
     - +3.00 / +3.01 / +56.79 (miss)
     - +49.14 / +0.00 / +387.26 (miss)
     - +10.06 / +10.21 / +77.29 (miss)
   * - tt_1v98
     - 1.48
     - yes
     - +9.41 / +9.41 / +11.38
     - +58.42 / +58.42 / +58.45
     - +1.36 / +1.36 / +21.53 (miss)
     - +49.13 / +0.00 / +52.88
     - +10.76 / +10.96 / +6.49 (miss)
   * - tt_1v98
     - 1.58
     - yes
     - +9.39 / +9.40 / +12.26
     - +58.42 / +58.42 / +58.45
     - +1.76 / +1.76 / +27.59 (miss)
     - +49.13 / +0.00 / +75.54 (miss)
     - +11.15 / +11.35 / +9.23
   * - tt_1v98
     - 1.68
     - yes
     - +10.60 / +10.61 / +13.13
     - +58.42 / +58.42 / +58.45
     - +2.08 / +2.09 / +34.91 (miss)
     - +49.13 / +0.00 / +108.45 (miss)
     - +12.69 / +12.91 / +13.04
   * - tt_1v98
     - 1.78
     - yes
     - +10.30 / +10.31 / +14.11
     - +58.42 / +58.42 / +58.45
     - +2.37 / +2.37 / +45.26 (miss)
     - +49.13 / +0.00 / +161.38 (miss)
     - +12.67 / +12.88 / +18.21 (miss)
   * - tt_1v98
     - 1.88
     - yes
     - +9.51 / +9.51 / +15.97 (miss)
     - +58.42 / +58.42 / +58.45
     - +2.53 / +2.53 / +63.72 (miss)
     - +49.13 / +0.00 / +246.14 (miss)
     - +12.04 / +12.24 / +27.00 (miss)
   * - tt_1v98
     - 1.98
     - yes
     - +11.16 / +11.16 / +23.19 (miss)
     - +58.42 / +58.42 / +58.45
     - +2.70 / +2.70 / +114.01 (miss)
     - +49.13 / +0.00 / +369.29 (miss)
     - +13.85 / +14.09 / +52.00 (miss)

.. list-table:: Simulated-only pairs and the rms sum of equation (19), in mV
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
     - -3.47
     - -10.89
     - -1.42
     - -0.63
     - 77.72
     - 68.10
   * - tt_1v62
     - 1.22
     - -5.32
     - -16.75
     - -2.29
     - -1.03
     - 78.91
     - 81.86
   * - tt_1v62
     - 1.32
     - -8.15
     - -25.44
     - -3.56
     - -1.51
     - 81.80
     - 110.63
   * - tt_1v62
     - 1.42
     - -12.26
     - -38.53
     - -5.42
     - -2.39
     - 87.37
     - 166.05
   * - tt_1v62
     - 1.52
     - -18.90
     - -59.91
     - -8.54
     - -3.66
     - 100.28
     - 264.71
   * - tt_1v62
     - 1.62
     - -36.77
     - -110.99
     - -16.85
     - -7.37
     - 141.41
     - 420.51
   * - tt_1v98
     - 1.48
     - -14.89
     - -29.05
     - -3.76
     - -1.22
     - 84.35
     - 89.05
   * - tt_1v98
     - 1.58
     - -19.97
     - -39.11
     - -5.13
     - -1.61
     - 89.44
     - 109.89
   * - tt_1v98
     - 1.68
     - -26.42
     - -52.00
     - -6.88
     - -2.20
     - 97.77
     - 142.10
   * - tt_1v98
     - 1.78
     - -35.50
     - -70.85
     - -9.33
     - -2.98
     - 111.69
     - 195.99
   * - tt_1v98
     - 1.88
     - -50.93
     - -103.56
     - -13.43
     - -4.35
     - 139.95
     - 287.34
   * - tt_1v98
     - 1.98
     - -92.72
     - -172.02
     - -25.83
     - -8.25
     - 212.31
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

Misses:

* tt_1v62, 1.12 V, latch NMOS pair current factor: predicted +1.60 mV, simulated +7.47 mV (-79%)
* tt_1v62, 1.12 V, latch NMOS pair threshold: predicted +49.14 mV, simulated +30.62 mV (+61%)
* tt_1v62, 1.22 V, input pair current factor: predicted +5.22 mV, simulated +7.96 mV (-34%)
* tt_1v62, 1.22 V, latch NMOS pair current factor: predicted +1.99 mV, simulated +10.40 mV (-81%)
* tt_1v62, 1.22 V, latch outputs load capacitance: predicted +7.20 mV, simulated +10.69 mV (-33%)
* tt_1v62, 1.32 V, latch NMOS pair current factor: predicted +2.32 mV, simulated +14.40 mV (-84%)
* tt_1v62, 1.32 V, latch NMOS pair threshold: predicted +49.14 mV, simulated +86.77 mV (-43%)
* tt_1v62, 1.32 V, latch outputs load capacitance: predicted +9.12 mV, simulated +16.65 mV (-45%)
* tt_1v62, 1.42 V, input pair current factor: predicted +6.63 mV, simulated +9.91 mV (-33%)
* tt_1v62, 1.42 V, latch NMOS pair current factor: predicted +2.60 mV, simulated +20.07 mV (-87%)
* tt_1v62, 1.42 V, latch NMOS pair threshold: predicted +49.14 mV, simulated +146.04 mV (-66%)
* tt_1v62, 1.42 V, latch outputs load capacitance: predicted +9.23 mV, simulated +25.63 mV (-64%)
* tt_1v62, 1.52 V, latch NMOS pair current factor: predicted +2.81 mV, simulated +29.35 mV (-90%)
* tt_1v62, 1.52 V, latch NMOS pair threshold: predicted +49.14 mV, simulated +244.97 mV (-80%)
* tt_1v62, 1.52 V, latch outputs load capacitance: predicted +10.98 mV, simulated +40.28 mV (-73%)
* tt_1v62, 1.62 V, input pair current factor: predicted +7.06 mV, simulated +15.38 mV (-54%)
* tt_1v62, 1.62 V, latch NMOS pair current factor: predicted +3.00 mV, simulated +56.79 mV (-95%)
* tt_1v62, 1.62 V, latch NMOS pair threshold: predicted +49.14 mV, simulated +387.26 mV (-87%)
* tt_1v62, 1.62 V, latch outputs load capacitance: predicted +10.06 mV, simulated +77.29 mV (-87%)
* tt_1v98, 1.48 V, latch NMOS pair current factor: predicted +1.36 mV, simulated +21.53 mV (-94%)
* tt_1v98, 1.48 V, latch outputs load capacitance: predicted +10.76 mV, simulated +6.49 mV (+66%)
* tt_1v98, 1.58 V, latch NMOS pair current factor: predicted +1.76 mV, simulated +27.59 mV (-94%)
* tt_1v98, 1.58 V, latch NMOS pair threshold: predicted +49.13 mV, simulated +75.54 mV (-35%)
* tt_1v98, 1.68 V, latch NMOS pair current factor: predicted +2.08 mV, simulated +34.91 mV (-94%)
* tt_1v98, 1.68 V, latch NMOS pair threshold: predicted +49.13 mV, simulated +108.45 mV (-55%)
* tt_1v98, 1.78 V, latch NMOS pair current factor: predicted +2.37 mV, simulated +45.26 mV (-95%)
* tt_1v98, 1.78 V, latch NMOS pair threshold: predicted +49.13 mV, simulated +161.38 mV (-70%)
* tt_1v98, 1.78 V, latch outputs load capacitance: predicted +12.67 mV, simulated +18.21 mV (-30%)
* tt_1v98, 1.88 V, input pair current factor: predicted +9.51 mV, simulated +15.97 mV (-40%)
* tt_1v98, 1.88 V, latch NMOS pair current factor: predicted +2.53 mV, simulated +63.72 mV (-96%)
* tt_1v98, 1.88 V, latch NMOS pair threshold: predicted +49.13 mV, simulated +246.14 mV (-80%)
* tt_1v98, 1.88 V, latch outputs load capacitance: predicted +12.04 mV, simulated +27.00 mV (-55%)
* tt_1v98, 1.98 V, input pair current factor: predicted +11.16 mV, simulated +23.19 mV (-52%)
* tt_1v98, 1.98 V, latch NMOS pair current factor: predicted +2.70 mV, simulated +114.01 mV (-98%)
* tt_1v98, 1.98 V, latch NMOS pair threshold: predicted +49.13 mV, simulated +369.29 mV (-87%)
* tt_1v98, 1.98 V, latch outputs load capacitance: predicted +13.85 mV, simulated +52.00 mV (-73%)
