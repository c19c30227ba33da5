{%- macro table(title, header, rows) -%}
.. list-table:: {{ title }}
   :header-rows: 1
{% for row in [header] + rows %}
   * - {{ row[0] }}
{%- for cell in row[1:] %}
     - {{ cell }}
{%- endfor %}
{%- endfor %}
{% endmacro -%}
.. written by `parma agreement` from templates/agreement.rst.j2; do not edit

Offset equations against ngspice
================================

The dynamic offset of the current-controlled latch is predicted pair by pair and each
prediction is held against a simulation of the same mismatch on that pair alone. The paper's
prediction is equation (17) of "Low-Voltage Low-Power Comparator Design Techniques", section
IV.1; three further attempts follow below. The study runs at {{ corners }} and at input common
modes of {{ modes }}. A point agrees when the prediction lies within {{ tolerance }} of the
simulated offset, and the target is agreement on {{ target }} of the points of each sizing. The
study is judged on attempt {{ best }}, the best of the attempts, which is also the prediction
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

The mismatch of each term is the paper's {{ mismatch }}, applied to side a (BL, qa) against side b:

* current factor: a current-controlled current source across every finger adds 4% of the
  current into the finger's drain on side b and takes 4% on side a, sensed by a 0 V source in
  its drain, so that W, the model bin, the threshold and the capacitances stay as drawn
  (design review R5);
* threshold: a source in series with the gate of side a moves it towards off by 8% of the
  nominal threshold;
* load: capacitors of +4% and −4% of C on qa and qb.

The trip point (V_BL − V_BLB at which OUT goes high) is bisected over ±{{ range_mv }} mV
in {{ steps }} halvings, to {{ resolution_mv }} mV, with one transient a step that starts
from the operating point, so that no decision is remembered. A split that has not decided
after {{ stop_ns }} ns is run again to {{ long_stop_ns }} ns, and one that is still undecided fails the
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

The figures of this page come from {{ provenance }}.

{{ table("Points within " ~ tolerance ~ ", attempt " ~ best, ["Sizing", "Points", "Share", "Meets " ~ target], summary_rows) }}
{{ table("Attempts: share of the points within " ~ tolerance ~ ", with the input-pair threshold term and without it", attempt_header, attempt_rows) }}
Every row of the table above comes from the same run, {{ provenance }}. The
input-pair threshold term agrees by construction in every form, because a source in series with
an input gate is an input offset.

.. figure:: {{ plot }}

   Predicted (attempt {{ best }}) against simulated offset of every point, with the lines of
   equality and of ±{{ tolerance }}. Made by {{ provenance }}.

{{ table("Predicted over simulated offset, by term", ["Sizing", "Form", "Term", "Ratio", "Within"], ratio_rows) }}
The threshold of the latch NMOS pair moves the trip point by a weight that equation (17)
fixes at 1 at every common mode, where the simulations give {{ weights }}. Attempt 1 gives
{{ stack_weights }} at t_m, where the input devices have only just left saturation, so a
single operating point cannot carry the weight. Attempt {{ best }} gives {{ best_weights }}.

Between attempts 2 and 3 only the form of the current factor changes. Over the points of both
sizings, attempt 2 puts the input-pair current-factor term at {{ channel_input }} of its
simulation and the precharge pair's at {{ channel_precharge }}, where attempt 3 gives
{{ drain_input }} and {{ drain_precharge }}. The precharge devices are off while the latch
decides, so nearly all of what the bench's source adds on them is 4% of the charging current
of their drains: the simulated current-factor terms of design review R5 hold that current
as well as a change of the current factor.

{% for sizing in sizings -%}
{{ sizing.title }}
{{ "-" * sizing.title|length }}

{{ table("Offset of each term in mV: equation (17) / attempt " ~ best ~ " / ngspice", sizing.point_header, sizing.point_rows) }}
{{ table("Pairs that the paper's equations leave out, and the rms sum of equation (19), in mV: attempt " ~ best ~ " / ngspice", sizing.other_header, sizing.other_rows) }}
{{ table("Nominal figures", ["Corner", "V_I (V)", "t_m (ps)", "k_A·t_m (mV)", "k_B (V/ns)", "C (fF)", "β_I (mA/V²)", "β_N (mA/V²)", "V_T1 (mV)", "V_TN (mV)"], sizing.nominal_rows) }}
{%- if sizing.misses %}
Misses of attempt {{ best }}:

{% for miss in sizing.misses -%}
* {{ miss }}
{% endfor %}
{% else %}
Attempt {{ best }} misses no point of this sizing.

{% endif -%}
{% endfor -%}
Input common-mode window
------------------------

Equation (18) puts the input common mode between V_SS + V_TI and VDD − V_TN + V_TI, the range
in which the input pair starts in saturation. Its lower edge is held against the lowest
bitline common mode at which the latch still decides a split of {{ window_split_mv }} mV (OUT high
and OUTB low by more than VDD / 2) within {{ window_ns }} ns from the start of EN's rising edge. That common mode
is bisected in {{ window_steps }} halvings between 0 V and VDD, each step one transient from the
operating point with EN low, in one ngspice process for each sizing and corner. V_TI is the
input finger's threshold with source and body on VSS, as above. A difference of more than
{{ window_miss_mv }} mV is a miss.

{{ table("Lowest common mode that decides, against equation (18)", ["Sizing", "Corner", "V_TI (mV)", "Equation (18) (V)", "Simulated (V)", "Difference (mV)", "Within " ~ window_miss_mv ~ " mV"], window_rows) }}
{%- if window_misses %}
Misses of the window:

{% for miss in window_misses -%}
* {{ miss }}
{% endfor %}
{% else %}
The simulated edge lies within {{ window_miss_mv }} mV of equation (18) on every sizing and corner.
{% endif %}
