Decoupling density
==================

The reference buffer holds VR_P, VR_AD and VR_CM with about 150 pF of MOS
capacitance on VR_P and 20 pF on each of the other two taps (the plan, section
Reference buffer). The plan gives this decoupling 0.018 mm2 of the 0.05 mm2
area row, and the array, drivers, bootstrap and buffer take the other
0.028 mm2 (the plan, section Budgets).

A case against the plan holds that 190 pF of MOS capacitance cannot fit in
0.018 mm2, because it needs 10.6 fF/um2 and the 1.8 V gate oxide gives at most
about 8.4 fF/um2. It adds that an nfet to VSS sits near or below threshold at
these biases and so gives much less than the oxide value, and it proposes
pfets in accumulation with MIM capacitors stacked above them. This study
measures the densities in the kit models and works out the area of each option.

The study
---------

The deck places one device of each kind at each bias, each with its own gate
source, and runs one AC point at 1 MHz with 1 V AC on every gate. Every other
terminal sits on VSS, so the capacitance of a device is the imaginary part of
its gate current over 2 pi f. You get it in fF per um2 of drawn area.

============================== ========================================== ===========================
Device                         Connection                                 Drawn size
============================== ========================================== ===========================
sky130_fd_pr__nfet_01v8        gate at the bias, source, drain, body VSS  W 5 um, L 5 um, one finger
sky130_fd_pr__pfet_01v8        gate at the bias, source, drain, n-well    W 5 um, L 5 um, one finger
                               VSS, so the n-well surface accumulates
sky130_fd_pr__cap_mim_m3_1     top plate at VR_P, bottom plate VSS        20 um by 20 um
sky130_fd_pr__cap_mim_m3_2     top plate at VR_P, bottom plate VSS        20 um by 20 um
============================== ========================================== ===========================

The MOS devices are biased at VR_P (0.55 V), VR_AD (0.34375 V), VR_CM
(0.275 V) and 1.8 V. The 1.8 V point shows how close a device comes to its
oxide when the gate is fully on. The figures include the overlap and fringe
capacitance of the models, so they belong to a 5 um square gate.

The kit has no library section that joins a fet corner with a capacitor
corner, so the study brings its own. Each section repeats the continuous part
of the kit's section and swaps the capacitor parameters.

=============== ==== ========== ====== ===========
Section         Fets Capacitors Supply Temperature
=============== ==== ========== ====== ===========
tt              tt   nominal    1.8 V  27 C
ss_cap_high     ss   high       1.62 V 125 C
ff_cap_low      ff   low        1.98 V -40 C
=============== ==== ========== ====== ===========

No node of the deck connects to the supply, so the supply only names the
corner. The references stay at their nominal values at every corner.

Files
~~~~~

=================================== ==================================================
File                                Contents
=================================== ==================================================
benches/studies/decap_density.sp    devices, sources and the AC measurement
benches/studies/decap_corners.lib   the three corner sections
benches/studies/decap_study.py      runs the corners, reads the oxide from the kit,
                                    works out the areas
tests/test_decap_study.py           arithmetic against hand calculations, bad output
=================================== ==================================================

Running the study
~~~~~~~~~~~~~~~~~

Run the study from the repository root with ``PDK_ROOT`` set::

    .venv/bin/python benches/studies/decap_study.py

The script writes a short top deck for each corner into a temporary directory,
runs ``ngspice -b`` with one thread, and prints ``name = number`` lines on
standard output and its progress on standard error. The three corners take
about a second and leave no waveform. The deck stops with exit code 1 if any
gate current is missing, and the script stops with an error if ngspice fails
or if a figure is missing, repeated, not a number or not positive.

You check the arithmetic with::

    .venv/bin/python -m pytest tests/test_decap_study.py

Densities
---------

All figures in this section and the next come from one run of
``.venv/bin/python benches/studies/decap_study.py``, in fF/um2.

========================== ============ ====== =========== ==========
Device                     Gate bias    tt     ss_cap_high ff_cap_low
========================== ============ ====== =========== ==========
nfet_01v8                  VR_P         6.150  6.274       6.031
nfet_01v8                  VR_AD        3.938  4.732       3.171
nfet_01v8                  VR_CM        3.243  4.137       2.569
nfet_01v8                  1.8 V        7.910  7.854       7.954
pfet_01v8, accumulation    VR_P         7.463  7.168       7.624
pfet_01v8, accumulation    VR_AD        7.019  5.954       7.228
pfet_01v8, accumulation    VR_CM        6.794  4.982       7.071
pfet_01v8, accumulation    1.8 V        8.448  8.426       8.457
cap_mim_m3_1               any          2.030  2.285       1.790
cap_mim_m3_2               any          2.030  2.285       1.790
========================== ============ ====== =========== ==========

The oxide value is epsrox times epsilon_0 over toxe, read from the kit's
continuous models. It is 8.325 fF/um2 for the nfet (toxe 4.148 nm) and
8.163 fF/um2 for the pfet (toxe 4.23 nm). These models hold the oxide
thickness fixed across the fet corners. The pfet at 1.8 V lies above its
oxide value because of its overlap and fringe capacitance.

The nfet sits on the edge of inversion at VR_P and below it at VR_AD and
VR_CM, and cold fast silicon is its worst case. The pfet is well into
accumulation at tt and ff_cap_low, but at ss_cap_high its knee moves up onto
VR_AD and VR_CM. The MIM
layers follow the capacitor corner and do not depend on bias. The kit gives
both MIM layers the same parameters.

Area
----

Each option below is sized at its worst corner, which is the corner that
needs the most gate area for all three references together. A stacked MIM is
taken to cover the same area as the gate below it, so its density adds to that
of the pfet.

The gate area is a lower bound for the decoupling, because contacts, spacing,
well enclosure, taps and guard rings come on top. The front end total adds the
other 0.028 mm2 of the area row. The last two columns give the share by which
the drawn decoupling may exceed its gate area before it passes the 0.018 mm2
decoupling budget or the 0.05 mm2 area row. A negative share means the option
does not fit even with no overhead.

================== =========== ====== ====== ====== ======== ========== ========= ==========
Option             Worst       VR_P   VR_AD  VR_CM  Gate     Front end  Room in   Room in
                   corner                           area     total      budget    area row
================== =========== ====== ====== ====== ======== ========== ========= ==========
nfet               ff_cap_low  6.031  3.171  2.569  0.0390   0.0670     -53.8 %   -43.5 %
pfet               ss_cap_high 7.168  5.954  4.982  0.0283   0.0563     -36.4 %   -22.3 %
pfet, one MIM      ss_cap_high 9.453  8.239  7.267  0.0210   0.0490     -14.5 %   4.5 %
pfet, two MIMs     ff_cap_low  11.203 10.807 10.651 0.0171   0.0451     5.2 %     28.5 %
================== =========== ====== ====== ====== ======== ========== ========= ==========

Densities are in fF/um2 and areas in mm2.

What follows for the budget
---------------------------

The case holds. MOS capacitance alone, as the plan states it, cannot meet the
0.018 mm2 decoupling budget, and it takes the front end over 0.05 mm2 with
either device before any overhead. The case's own figure from the oxide is
optimistic. At the real biases the nfet needs 0.0390 mm2 of gate rather than
the 0.0226 mm2 that the case derives from the oxide.

The proposed fix works only with both MIM layers. A pfet in accumulation under
one MIM leaves 4.5 % for all overhead in the area row, which contacts and
guard rings are likely to use up. A pfet under two MIMs fits the area row with
28.5 % to spare, but the 0.018 mm2 line holds only if the overhead stays under
5.2 %. A drawn capacitor tile decides between the two, so the decoupling line
of the budget is best set from that tile.

This study does not change the plan. The figures above are the input for the
area budget that the case asks to redo before the floorplan.

Limits
------

The study leaves these points open.

* The references are held at their nominal values. The plan lets VR_P range
  from 0.5 V to 0.6 V over corners, and the nfet loses density at the low end.
* Only small-signal capacitance at 1 MHz is measured. The series resistance of
  the n-well and the channel, which matters for the output impedance up to
  100 MHz, is not.
* The figures are those of the kit models. Their accumulation region was not
  compared with measured C-V data.
* No tile is drawn, so the overhead of contacts, wells and guard rings is not
  known.
