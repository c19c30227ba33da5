.. written by `parma mc`; do not edit

Offset Monte Carlo
==================

The input-referred offset of the sense amplifier is the bitline split BL − BLB above which
OUT goes high. Its spread over the kit's mismatch is measured here with more samples than
the sign-off rows use, so that the sigma is known closely enough to judge the margin of those
rows. 500 samples were run at each corner (tt_1v62, tt_1v98).

Method
------

Every sample is one ngspice run of ``benches/offset.sp``, the bench that sign-off runs, on
the netlist that sign-off simulates (``build/pex/sense_amp.spice``): Magic's R and C extraction of the layout, with its supply networks reduced by ``parma pex``. ``make mc`` builds the layout and extracts it before the run, so the netlist is that of the commit named below. The kit's mismatch is switched on (MC_MM_SWITCH = 1) and
``.option seed`` is set to the seed of the sample, so the run keeps one mismatch sample over
every decision. The seeds are 1001 to 1500 at every corner.
Sign-off draws seeds 1 to 40 for its rows, so none of these samples is one that judges them.
Each run uses one thread and has its own folder ``build/mc/CORNER/SEED``. A sample that
fails or prints no offset fails the whole run, and nothing is written.

The bench bisects the trip point twice. The read after idle starts from the operating point
with EN low, where the common source and the input-pair drains have charged to their DC
values. Its offset is the figure of the sign-off rows and of the tables below. The
back-to-back read follows an EN cycle at the same split by 5 ns, which leaves those nodes
lower. The bench prints the shift of the common source at the deciding edge for both.

The sigma is the sample standard deviation with n − 1 in the denominator. Its 95% confidence
bounds are σ·sqrt((n − 1)/χ²) with the chi-square quantiles at 0.975 and 0.025 for n − 1
degrees of freedom, and those of the mean are mean ± t·σ/sqrt(n) with Student's t at 0.975
for n − 1 degrees of freedom.

Results
-------

The figures of this page come from ``make mc`` (``parma mc --netlist build/pex/sense_amp.spice --corners tt_1v62,tt_1v98 --samples 500 --first-seed 1001 --workers 4``), git commit 4a6185f, netlist ``build/pex/sense_amp.spice`` (sha256 52a9e983d2cf), bench ``benches/offset.sp`` (sha256 347ad6d38092), 500 samples at each corner, seeds 1001 to 1500.

.. list-table:: Offset over the mismatch samples (mV)
   :header-rows: 1

   * - Corner
     - Samples
     - Mean
     - Mean, 95% bounds
     - σ
     - σ, 95% bounds
     - Mean ± 3σ
     - Least to greatest
   * - tt_1v62
     - 500
     - +0.63
     - -0.67 to +1.92
     - 14.70
     - 13.84 to 15.67
     - -43.47 to +44.72
     - -41.17 to +47.73
   * - tt_1v98
     - 500
     - +1.40
     - -0.00 to +2.80
     - 15.93
     - 15.00 to 16.99
     - -46.40 to +49.19
     - -44.30 to +51.33

The two states are compared sample by sample below. The slope is the least-squares slope of
the offset after idle against the back-to-back offset.

.. list-table:: Offset after idle and back to back (mV)
   :header-rows: 1

   * - Corner
     - σ after idle
     - σ back to back
     - Ratio of σ
     - Slope
     - Mean after idle
     - Mean back to back
   * - tt_1v62
     - 14.70
     - 13.19
     - 1.114
     - 1.111
     - +0.63
     - +1.47
   * - tt_1v98
     - 15.93
     - 14.19
     - 1.123
     - 1.121
     - +1.40
     - +1.97

.. figure:: montecarlo.png

   Offset after idle of every sample at each corner, with the mean, mean ± 3σ and the limits of
   the 3-sigma row, and the back-to-back offsets in outline. Made by ``make mc`` (``parma mc --netlist build/pex/sense_amp.spice --corners tt_1v62,tt_1v98 --samples 500 --first-seed 1001 --workers 4``), git commit 4a6185f, netlist ``build/pex/sense_amp.spice`` (sha256 52a9e983d2cf), bench ``benches/offset.sp`` (sha256 347ad6d38092), 500 samples at each corner, seeds 1001 to 1500.

The limits are read from ``signoff/sense_amp.limits.toml``. A sigma row is taken to hold when the upper 95%
bound of σ is at most its maximum (design review R10), and a 3-sigma row when mean − 3σ and
mean + 3σ lie within its limits. A stretch row is printed by sign-off and gates nothing.

.. list-table:: Offset against the limits (mV)
   :header-rows: 1

   * - Corner
     - Row
     - Limit
     - Figure
     - Holds
   * - tt_1v62
     - ``offset_sigma``
     - σ at most 12
     - upper bound of σ 15.67
     - no
   * - tt_1v62
     - ``offset_3sigma`` (stretch)
     - -36 to +36
     - mean ± 3σ -43.47 to +44.72
     - no
   * - tt_1v98
     - ``offset_sigma``
     - σ at most 12
     - upper bound of σ 16.99
     - no
   * - tt_1v98
     - ``offset_3sigma`` (stretch)
     - -36 to +36
     - mean ± 3σ -46.40 to +49.19
     - no

Cost
----

The CPU time of a run is that of its ngspice process, loading of the models included, as the
operating system accounts it for the finished child process. The CI budget allows 5 s of a
core for each offset run on the extracted netlist (design review R9).

.. list-table:: Cost of an offset run
   :header-rows: 1

   * - Corner
     - CPU time, mean (s)
     - CPU time, greatest (s)
     - Decisions, mean
     - Decisions, greatest
   * - tt_1v62
     - 2.46
     - 3.87
     - 26.0
     - 26
   * - tt_1v98
     - 2.46
     - 3.97
     - 26.0
     - 26
