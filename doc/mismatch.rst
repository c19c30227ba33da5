.. written by `parma fit`; do not edit

Mismatch model
==============

The offset equations and the optimiser take the mismatch of every matched pair from a model
that is fitted to ngspice Monte Carlo runs of the kit's ``sky130_fd_pr__nfet_01v8`` and
``sky130_fd_pr__pfet_01v8`` devices. For two devices of nf fingers, each finger w by L µm, the
standard deviation of the threshold difference is

.. math::

   \sigma(\Delta V_T) = \frac{A_{VT}\,F(w, L)}{\sqrt{w L n_f}} \;\text{(NMOS)}, \qquad
   \sigma(\Delta V_T) = \frac{A_{VT}}{\sqrt{w L n_f}} \;\text{(PMOS)},

and that of the relative current-factor difference is A_β/sqrt(w·L·nf). The factor
F(w, L) = (0.064/L + 0.992)(0.245/w + 0.965)(0.056/(w·L) + 0.999) is the one by which the
kit's NMOS model card scales the threshold shift of every instance, with w the width of that
instance. The PMOS card has no such factor. Fingers are separate instances with independent
draws, so nf fingers divide both sigmas by sqrt(nf). ``parma.mismatch`` evaluates the model
from ``models/mismatch.toml``, which ``parma fit`` writes together with this page.

.. list-table:: Fitted coefficients of a pair
   :header-rows: 1

   * - Device
     - A_VT (mV·µm)
     - A_VT, pure law (mV·µm)
     - A_β (%·µm)
     - A_VT of the card's Vth (mV·µm)
     - A_VT from the kit's constant (mV·µm)
   * - NMOS
     - 4.38
     - 8.79
     - 0.975
     - 4.69
     - 4.75
   * - PMOS
     - 7.76
     - 7.76
     - 0.282
     - 8.29
     - 8.28

The NMOS A_VT is fitted with F divided out, and it is the coefficient that the model uses.
The pure law is equation (1) of "Analytical Design and Verification of a High-Precision
Comparator" (section II.3), ΔV_TH = A_VTH/sqrt(W·L), fitted without F. It is given with its
residuals below and is not used for the NMOS device. For the PMOS device both forms are the
same fit.

Method
------

Every size is simulated as a pair of identical single devices with a common gate and source,
at the typical process and 27 °C, with both drains held at |Vds| = 1.8 V so that
the devices stay in saturation. One ngspice process loads the models and draws all samples
of a size by ``reset``, with MC_MM_SWITCH = 1 and a fixed seed for each size. The deck has no
``.option seed``, because with it every ``reset`` draws the same sample again.

The drain current of each device is taken at 5 gate voltages 50 mV apart,
centred on the gate voltage at which the square root of the nominal current rises fastest,
where sqrt(Id) is nearly straight. A straight line fitted to sqrt(Id) against Vgs,
sqrt(Id) = sqrt(β/2)(Vgs − VT), gives the threshold VT and the current factor β of the device.
Every sample gives ΔVT = VT_a − VT_b and Δβ/β = (β_a − β_b)/((β_a + β_b)/2). The threshold
that the BSIM4 model of each device reports (``vth``) is recorded as well, and its pair
difference is fitted in the same way as a check on the extraction.

The sample sigmas are fitted against 1/sqrt(W·L), or against F/sqrt(W·L), by a line through
the origin. Each size is weighted by the inverse square of its abscissa, so that every size
counts by its relative error. That error is about the same for all sizes, because the
standard error of a sample sigma is a fixed fraction of it (3.2 % for 500 samples).
A residual is the measured sigma divided by the predicted one, minus one.

Results
-------

.. list-table:: Threshold of the NMOS pairs
   :header-rows: 1

   * - w/L (µm)
     - W·L (µm²)
     - F
     - Seed
     - σ(ΔVT) (mV)
     - Pure law (mV)
     - Residual
     - Model (mV)
     - Residual
     - σ(ΔVth) of the card (mV)
   * - 2.55/0.2
     - 0.51
     - 1.544
     - 101
     - 9.26
     - 12.31
     - -24.8 %
     - 9.46
     - -2.1 %
     - 10.01
   * - 0.84/0.15
     - 0.126
     - 2.573
     - 102
     - 32.24
     - 24.77
     - +30.2 %
     - 31.72
     - +1.6 %
     - 34.26
   * - 1/0.15
     - 0.15
     - 2.356
     - 103
     - 26.61
     - 22.70
     - +17.2 %
     - 26.62
     - -0.0 %
     - 28.21
   * - 0.42/0.15
     - 0.063
     - 4.147
     - 104
     - 77.27
     - 35.03
     - +120.6 %
     - 72.29
     - +6.9 %
     - 80.70
   * - 1.1/0.35
     - 0.385
     - 1.597
     - 105
     - 10.98
     - 14.17
     - -22.5 %
     - 11.26
     - -2.5 %
     - 11.87
   * - 0.84/1
     - 0.84
     - 1.414
     - 106
     - 6.61
     - 9.59
     - -31.1 %
     - 6.75
     - -2.1 %
     - 7.00
   * - 2/1
     - 2
     - 1.179
     - 107
     - 3.73
     - 6.22
     - -39.9 %
     - 3.65
     - +2.3 %
     - 4.02
   * - 4/2
     - 8
     - 1.057
     - 108
     - 1.57
     - 3.11
     - -49.6 %
     - 1.64
     - -4.1 %
     - 1.74

.. list-table:: Threshold of the PMOS pairs
   :header-rows: 1

   * - w/L (µm)
     - W·L (µm²)
     - F
     - Seed
     - σ(ΔVT) (mV)
     - Pure law (mV)
     - Residual
     - Model (mV)
     - Residual
     - σ(ΔVth) of the card (mV)
   * - 0.84/0.15
     - 0.126
     - 1.000
     - 109
     - 20.07
     - 21.87
     - -8.2 %
     - 21.87
     - -8.2 %
     - 22.39
   * - 0.42/0.15
     - 0.063
     - 1.000
     - 110
     - 31.82
     - 30.93
     - +2.9 %
     - 30.93
     - +2.9 %
     - 35.28
   * - 1/0.15
     - 0.15
     - 1.000
     - 111
     - 19.42
     - 20.05
     - -3.1 %
     - 20.05
     - -3.1 %
     - 21.54
   * - 1.1/0.35
     - 0.385
     - 1.000
     - 112
     - 12.34
     - 12.51
     - -1.4 %
     - 12.51
     - -1.4 %
     - 12.97
   * - 0.84/1
     - 0.84
     - 1.000
     - 113
     - 8.65
     - 8.47
     - +2.1 %
     - 8.47
     - +2.1 %
     - 8.95
   * - 2/1
     - 2
     - 1.000
     - 114
     - 5.62
     - 5.49
     - +2.3 %
     - 5.49
     - +2.3 %
     - 5.80
   * - 4/2
     - 8
     - 1.000
     - 115
     - 2.89
     - 2.75
     - +5.4 %
     - 2.75
     - +5.4 %
     - 2.99

.. list-table:: Current factor of the NMOS pairs
   :header-rows: 1

   * - w/L (µm)
     - σ(Δβ/β) (%)
     - A_β law (%)
     - Residual
     - Correlation with ΔVT
   * - 2.55/0.2
     - 0.663
     - 1.365
     - -51.4 %
     - -0.96
   * - 0.84/0.15
     - 3.052
     - 2.746
     - +11.2 %
     - -0.68
   * - 1/0.15
     - 2.190
     - 2.516
     - -13.0 %
     - -0.69
   * - 0.42/0.15
     - 15.796
     - 3.883
     - +306.8 %
     - -0.48
   * - 1.1/0.35
     - 0.679
     - 1.571
     - -56.8 %
     - -0.96
   * - 0.84/1
     - 0.298
     - 1.063
     - -71.9 %
     - -0.99
   * - 2/1
     - 0.221
     - 0.689
     - -67.9 %
     - -1.00
   * - 4/2
     - 0.148
     - 0.345
     - -57.0 %
     - -1.00

.. list-table:: Current factor of the PMOS pairs
   :header-rows: 1

   * - w/L (µm)
     - σ(Δβ/β) (%)
     - A_β law (%)
     - Residual
     - Correlation with ΔVT
   * - 0.84/0.15
     - 1.013
     - 0.795
     - +27.5 %
     - +1.00
   * - 0.42/0.15
     - 0.658
     - 1.124
     - -41.4 %
     - +0.91
   * - 1/0.15
     - 1.076
     - 0.728
     - +47.7 %
     - +1.00
   * - 1.1/0.35
     - 0.386
     - 0.455
     - -15.2 %
     - -0.99
   * - 0.84/1
     - 0.256
     - 0.308
     - -16.9 %
     - -1.00
   * - 2/1
     - 0.170
     - 0.200
     - -14.9 %
     - -1.00
   * - 4/2
     - 0.113
     - 0.100
     - +13.2 %
     - -1.00

The fitted model is held against Monte Carlo runs of pairs that were not fitted, with
seeds of their own: a single NMOS finger of the smallest size, where F is largest, and
two NMOS devices of two fingers each, whose four instances draw their thresholds
independently.

.. list-table:: Model against pairs outside the fit
   :header-rows: 1

   * - Pair
     - Seed
     - σ(ΔVT) (mV)
     - Model (mV)
     - Residual
   * - nmos 0.42/0.15 um
     - 116
     - 74.54
     - 72.29
     - +3.1 %
   * - nmos 1.1/0.35 um, 2 fingers
     - 117
     - 7.67
     - 7.96
     - -3.7 %

.. figure:: mismatch.png

   Sigma of the pair differences against 1/sqrt(W·L), with the fitted lines. For the NMOS
   threshold the crosses are the model with F at each size.
   Made by ``make fit``, 500 samples a size, seeds 101 to 117, git commit ce6214f.

The current factors of the kit's continuous models do not vary, so A_β was expected near
zero. What the fit finds is the change of slope that the line fit reads from each threshold
shift. The correlation of Δβ/β with ΔVT exceeds 0.9 in magnitude at 12 of the 15 sizes.
A_β is reported as found.

Hand check
----------

The kit gives the mismatch between two devices as its matching constant times
sqrt(2/(W·L)), with ``sw_mm_vth0`` = 3.356e-3 V·µm for the NMOS device and 5.856e-3 V·µm for
the PMOS device in ``models_global.spice``. A_VT of a pair is therefore
4.75 mV·µm for the NMOS device and 8.28 mV·µm for the PMOS
device. With F, an NMOS pair of 1/0.15 µm has 28.9 mV, and the model gives
26.6 mV. The thresholds that the model cards report give
4.69 mV·µm (-1.2 %) and 8.29 mV·µm (+0.2 %) against these constants.
The line fit of sqrt(Id) gives 0.93 (NMOS) and 0.94 (PMOS) times the A_VT
of the card's thresholds, because the part of each threshold shift that it reads as a change
of slope is missing from its ΔVT.
