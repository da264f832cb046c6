Reference architecture
======================

The array's bottom plates hang on three references. VR_P comes from a buffer, and the res_high_po string from VR_P to VSS gives VR_AD five units up and VR_CM four units up. Every switch event draws charge from these references or returns charge into them, and whatever error a reference still holds at a slot end reaches TP - TN through its coupling. The plan gives the three references 0.15 LSB of the 0.25 LSB settling row together, and leaves 0.10 LSB to the switches. The buffer, its bias and the string must also fit the 300 uA supply-current row together with the front end's own currents, and the decoupling must fit the 0.05 mm2 area row.

The design review found that the plan's numbers miss that share (its findings 19 to 21). This study finds out which buffer, decoupling, reset source, tap drive and split of the conversion period come closest, first by bookkeeping over every code path and then by probes with the kit's models. No reference cell is drawn here.

The result in short: no candidate holds the 0.15 LSB share inside the current row by drive alone. The best buffer found within the current row leaves VR_P alone at 0.29 LSB at ss_hot. A bank of MIM cells that compensates the VR_P charge of slots 1 to 5 at its source then brings the three references below 0.10 LSB at every corner and crossing but one, with the buffer and decoupling chosen again and the string at four times its resistance. The section VR_P charge compensation gives that design, which the spec holds.

How the errors are counted
--------------------------

``vibrix.sizing.reference_study`` takes the charge that VR_P, VR_CM and VR_AD deliver in every phase of every slot of every code path from the sizing code's bookkeeping, and the charge of the reset that returns each end state to its sampling levels. It runs two conversions. The first starts with every reference at rest, then the reset draws its charge at the start of the second sampling phase, and the second conversion is judged. At every slot end of the second conversion the error of each reference is multiplied by its coupling to TP - TN there, and the sum is expressed in LSB. The worst is taken over all 1024 first paths and every second path. A second figure repeats the first path without end before the judged conversion, which is where the slow tap network settles.

The error at the sampling edge itself cancels, because both sides sample the same plates on VR_P. What counts is how far each reference has moved from its level at that edge by each slot end.

The references form one linear network.

===================== ===================================================================================
Part                  Model
===================== ===================================================================================
VR_P buffer           an ideal source behind R, or behind R in series with L, with the decoupling C
String                eight equal resistors of the string's resistance from VR_P to VSS
Taps                  decoupling from VR_AD and VR_CM to VSS, and optionally a bridge capacitor between
                      the two taps
Tap buffer            optionally an ideal source behind a resistance on VR_AD
Coarse reset          optionally, the VR_P-side groups reset from a coarse source, and the fine VR_P
                      supplies only the handover charge, the plates' capacitance times the coarse gap
===================== ===================================================================================

Each event takes its charge from the decoupling at once. The model therefore assumes that the buffer delivers the current that the error over R asks right after each event, and the bookkeeping prints that peak current.

You print the grid with::

    .venv/bin/python -m vibrix.sizing.reference_study [--taps ideal] [--inductance-nh L]

and write the event files that the probes below read with::

    .venv/bin/python -m vibrix.sizing.reference_study --probe-events build/studies/events

The sizing report, section Reference architecture, prints the same grid around the spec's drive and the figures of that drive.

Checks of the bookkeeping
~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/test_reference_study.py`` checks the MSB slot of the second conversion, the reset charge of the path ``++++++++++`` (695.5 fC) and its droop at the next sampling edge, the time constants of the string's taps, the bridge, and the damped ring of a buffer with an inductance, each against a calculation by hand. It also runs a switch-level ngspice deck of the whole array with the same references (``benches/studies/switch_level.py``), with 30 ohm ideal switches and break-before-make edges, and compares every slot end of one pair of paths.

=========================================== ====================== =========== ============
Case                                        Pair of paths          Bookkeeping Switch-level
=========================================== ====================== =========== ============
VR_P behind 40 ohm with 150 pF, worst slot  ``+++++++---`` then    0.2873      0.2862
                                            ``----------``
VR_P behind 12 ohm with 150 pF, worst slot  ``----------`` then    0.1472      0.1482
                                            ``++++++++++``
Bare string, 20 pF a tap, slot 10           ``++--------`` twice   -0.0935     -0.0913
=========================================== ====================== =========== ============

The deck keeps 0.172 mV of reset droop at the sampling edge where the bookkeeping keeps 0.159 mV, because the 5.0 pF of plates on VR_P during sampling add to the decoupling. The bookkeeping leaves the array's own capacitance on the references out. The design review's 0.31 LSB for 40 ohm and 150 pF is the figure without the previous reset. With it, both the deck and the bookkeeping give 0.287 LSB.

The grid
--------

With VR_P behind R alone and ideal taps, the worst VR_P error over every pair of paths is as follows (``python -m vibrix.sizing.reference_study --taps ideal``). The last row is the decoupling area of the column, VR_P's 100 to 500 pF plus 20 pF on each tap, as pfets under both MIM layers at the densities of the decoupling density study.

========= ====== ====== ====== ====== ======
R         100 pF 150 pF 200 pF 300 pF 500 pF
========= ====== ====== ====== ====== ======
2 ohm     0.003  0.006  0.007  0.008  0.019
4 ohm     0.014  0.017  0.029  0.045  0.048
6 ohm     0.025  0.052  0.067  0.074  0.061
8 ohm     0.059  0.089  0.098  0.091  0.070
10 ohm    0.097  0.122  0.121  0.102  0.080
12 ohm    0.134  0.147  0.137  0.110  0.086
15 ohm    0.182  0.175  0.153  0.124  0.106
20 ohm    0.241  0.204  0.174  0.144  0.151
30 ohm    0.306  0.246  0.216  0.219  0.257
40 ohm    0.346  0.287  0.283  0.320  0.357
Area, mm2 0.0127 0.0171 0.0216 0.0305 0.0484
========= ====== ====== ====== ====== ======

The area row leaves 0.022 mm2 for decoupling once the array, drivers, bootstrap and buffer take the plan's 0.028 mm2, so VR_P can have about 200 pF at most. With that, VR_P alone needs about 8 ohm or less to leave room for the taps. The worst lies at slot 2, where the B3r step draws up to 193 fC from VR_P, or at slot 5, where the charge that the later BCA steps return adds up while the coupling nears 0.515.

The grid hides a cost. At 8 ohm and 200 pF the model asks the buffer for 111 uA of sourcing right after the B3r step and 435 uA right after the reset, and at 6 ohm and 150 pF for 209 uA and 773 uA. A buffer that can source only its quiescent current slews instead.

With the plan's bare string and 20 pF per tap, the taps alone leave 0.094 LSB at slot 10 (0.092 after a long run), so no VR_P drive brings the three together below 0.094.

Probes with the kit's models
----------------------------

Every probe runs at tt, ss_hot and ff_cold. ``benches/studies/reference_corners.lib`` joins each fet corner with the resistor and capacitor corner of the project's corner, since the kit has no such section. ``benches/studies/charge_probe.py`` turns an event file into current pulses of 0.2 ns on the reference nodes, reads each node at the ten slot ends of the second conversion against its level at t = 0, and multiplies by the couplings of the file. Each ngspice run has one thread. The event files come from the pairs of paths below, written by ``--probe-events``.

======================== ================ ================ ===================================================
Event file               First path       Second path      Why
======================== ================ ================ ===================================================
``worst_40ohm_150pf``    ``++--------``   ``----------``   worst pair of the plan's drive
``worst_8ohm_200pf``     ``-++-+--+--``   ``----------``   worst pair of a fast first-order drive
``full_scale_up``        ``----------``   ``++++++++++``   every decision agrees, coupling up to 0.515
``full_scale_down``      ``++++++++++``   ``----------``   the same with the other sign
``worst_taps``           ``+---++-++-``   ``-++-++++++``   worst pair of the bare taps
======================== ================ ================ ===================================================

The probes use ideal capacitors for the decoupling, at the values of the text. Their capacitance at each corner is not the pfet's and the MIM's, which the area figures below take at the worst corner instead.

Coarse reset reference
~~~~~~~~~~~~~~~~~~~~~~

``benches/studies/coarse_reset.sp`` holds a coarse source VR_PC, an nfet_01v8 follower of four fingers of 20/0.5 um with an nfet sink of eight fingers of 2/2 um. Its gate comes either from an ideal voltage, set at tt so that VR_PC is 0.55 V, or from a replica, a diode-connected 10/0.5 um nfet fed at an eighth of the follower's current with its source on the fine VR_P. ``benches/studies/coarse_probe.py`` resets the 5.0 pF of VR_P-side plates onto VR_PC at the reset, moves them to the fine VR_P at a handover time, and reads the fine VR_P, which here is an ideal source behind R with C. The run is ``coarse_probe.py --events worst_40ohm_150pf.json --full --current-ua 10 20 30``.

=================== =========== ============ ============
VR_PC - VR_P, mV    tt          ss_hot       ff_cold
=================== =========== ============ ============
Replica, 30 uA      +4.43       +4.11        +5.11
Ideal gate, 30 uA   0           +37.45       -25.64
=================== =========== ============ ============

With the replica at 30 uA (37 uA with its bias) and the handover 17 ns after the reset, the fine VR_P takes -14 to +18 fC instead of 693 fC, and the reset alone leaves at most 0.023 LSB against 0.056 LSB without the coarse source, behind 40 ohm and 150 pF. The ideal gate misses VR_P by up to 47 mV across corners and puts up to 283 fC on the fine VR_P, which is worse than no coarse source.

Under a first-order fine VR_P the reset barely matters, because the error decays over the 20 ns of sampling. Behind 8 ohm the reset leaves less than 0.001 LSB with or without the coarse source, and the conversion alone sets the worst, 0.097 LSB at slot 2. The coarse source helps a buffer that cannot source the 0.70 pC in time, which is what the plan's probe follower found (0.70 LSB at slot 2).

Tap drive
~~~~~~~~~

``benches/studies/taps_probe.py`` holds VR_P ideal and hangs the plan's string of eight res_high_po units of 2.85 by 10.815 um from it, one instance a unit. It runs each tap drive on all five event files, over two conversions and after ten conversions of the first path. The table gives the worst of VR_AD and VR_CM together over the five files, with the current that each drive adds to the string's 50 uA. In the DS slots VR_AD and VR_CM couple with equal and opposite signs, so the array reads their difference.

================================================ =========== ====== ====== ======= ==============
Tap drive                                        Extra       tt     ss_hot ff_cold After ten
                                                 current, uA                       conversions
================================================ =========== ====== ====== ======= ==============
Bare string, 20 pF a tap (the plan)              0           0.094  0.101  0.088   0.099 ss_hot
Bare string, 40 pF a tap                         0           0.061  0.065  0.057   0.066 ss_hot
Bare string, 80 pF a tap                         0           0.040  0.042  0.037   0.049 ss_hot
20 pF a tap and a 25 pF bridge between the taps  0           0.043  0.046  0.040   0.051 ss_hot
20 pF a tap and a 40 pF bridge                   0           0.034  0.036  0.032   0.045 ss_hot
Second 11 kohm string on the taps                42 to 60    0.069  0.076  0.064
Second 5.5 kohm string                           84 to 119   0.058  0.063  0.053
VR_AD on a flipped follower                      11          0.110  0.104  0.116
VR_AD and VR_CM on flipped followers             21          0.110  0.104  0.117
================================================ =========== ====== ====== ======= ==============

The tap followers are built from 1/2 um nfet and 1/4 um pfet units at 8 uA with a replica on the tap. They hold about 500 ohm at 1 MHz, but a charge at ss_hot is still 93% there 2.5 ns later, and the replica puts the taps 1.4 to 2.2 mV off their string levels. Sub-strings cost more current than the row leaves. More decoupling works, and a capacitor between the taps counts twice towards their difference. Two MIM layers between the taps, laid over the taps' own pfets, give the bridge without more area than the pfets take.

The bookkeeping agrees with the probe at tt. It gives 0.0936 for the bare string and 0.0426 with the 25 pF bridge, where the probe gives 0.0943 and 0.0426.

Shorter sampling phase
~~~~~~~~~~~~~~~~~~~~~~

Tracking to 10 bits takes about 8 time constants of 0.4 ns, so sampling could be shorter than 20 ns and give the slots the time. With the spare 2.5 ns kept, 14 ns of sampling makes each slot 3.05 ns and 10 ns makes it 3.41 ns, with the switch events still 0.4 and 1.9 ns into each slot. A first-order drive gains from this: 8 ohm with 150 pF and a VR_AD buffer of 300 ohm goes from 0.089 LSB at 20 ns of sampling to 0.052 at 12 ns and 0.046 at 8 ns. The transistor buffer does not gain, because its error rings on for longer than a slot, and the shorter sampling leaves the reset less time.

=============================== ============ ============ ============
fvf_ab with 150 pF, VR_P alone  tt           ss_hot       ff_cold
=============================== ============ ============ ============
20 ns of sampling, 2.5 ns slots 0.333        0.333        0.316
14 ns, 3.05 ns slots            0.363        0.315        0.315
10 ns, 3.41 ns slots            0.319        0.387        0.313
=============================== ============ ============ ============

These come from the probe's first version, ``buffer_probe.py --candidates fvf_ab``, on event files written with ``--sampling-ns 14`` and ``--sampling-ns 10``.

VR_P buffer
~~~~~~~~~~~

``benches/studies/vrp_buffer.sp`` holds the buffers and ``benches/studies/buffer_probe.py`` probes them. In every probe the follower's gate comes from an ideal servo that acts only at DC and stands in for the replica bias, each bias current comes from an ideal source and is counted in the buffer's current, and the plan's string hangs on VR_P. The probe prints the operating point, the output impedance with no decoupling and with 150 and 200 pF, the loop gain and phase margin from Middlebrook's injection at the follower's drain into 100 to 500 pF, a 10 uA load step, and the worst VR_P error over the five event files with the reset. The buffer's current below excludes the string.

Three designs mark the way.

* ``probe_follower`` is the plan's probe, an nfet follower of 20/0.5 um fed with an ideal 100 uA and a shunt of 6/0.5 um. It sinks through the shunt but sources only the shunt's quiescent current, so the reset droops it by several mV.
* ``fvf_ab`` lets the follower's drain drive a pfet push of eight fingers of 4/0.15 um from VDD, which sources as much as the drain swing asks, while a mirrored nfet sink carries a fixed current.
* ``fvf_mirror`` drives the push through a current mirror instead: the drain drives a pfet of 6/0.15 um into a 1/0.2 um nfet diode, and a 12:1 nfet push from VDD copies it. This cuts the capacitance of the follower's drain node from 73 fF to 21 fF. A 10 by 10 um pfet capacitor holds the pfet bias, so that the bias line does not copy the drain swing through its overlap.

================================== ======================= ======================= =======================
Figure, tt / ss_hot / ff_cold      probe_follower          fvf_ab                  fvf_mirror
================================== ======================= ======================= =======================
Buffer current, uA                 50 to 58                118.5 / 115.6 / 119.5   170.0 / 165.8 / 171.3
abs(Z) at 1 MHz, no decoupling     59 / 89 / 48 ohm        17.1 / 24.2 / 14.7 ohm  14.4 / 24.2 / 11.4 ohm
Inductance of the fit, nH                                  45.1 / 72.1 / 33.1      12.7 / 19.6 / 10.7
Least phase margin, 100 to 500 pF                          50.6 deg                54.1 deg
VR_P error, 150 pF, LSB            0.786 / 1.199 / 0.679   0.333 / 0.333 / 0.316   0.268 / 0.287 / 0.242
VR_P error, 200 pF, LSB                                    0.272 worst             0.215 / 0.237 / 0.209
VR_P error, 300 pF, LSB            0.728 / 0.980 / 0.633   0.187 / 0.252 / 0.169
================================== ======================= ======================= =======================

The runs are ``buffer_probe.py --events build/studies/events``. The 300 pF figures come from the probe's first version, which loaded the event runs with 150 and 300 pF, and the present version loads them with 150 and 200 pF. The push carries the reset, so ``fvf_ab`` changes by 0.03 LSB or less when the reset charge is left out, while the plan's probe falls from 1.20 to 0.48 LSB at ss_hot.

Above a few MHz each of these buffers behaves like a resistance R_s in series with an inductance L = C_x / (gm1 gm_push), where C_x is the capacitance of the follower's drain, gm1 the follower's transconductance and gm_push the push's. The probe fits R_s to the output impedance at 1 MHz and L to that at 100 MHz. With that fit in place of R alone, the bookkeeping gives VR_P alone as follows, against the transistor runs above.

=============== ======================= =======================
VR_P, 150 pF    Bookkeeping, R_s and L  Transistor probe
=============== ======================= =======================
fvf_ab          0.347 / 0.363 / 0.330   0.333 / 0.333 / 0.316
fvf_mirror      0.256 / 0.277 / 0.232   0.268 / 0.287 / 0.242
=============== ======================= =======================

The fit therefore carries the buffer into the bookkeeping within about 5%, and R alone does not: ``fvf_ab``'s 17.1 ohm alone gives 0.19 LSB at tt. With L in series the decoupling rings with the buffer at about 1 / (2 pi sqrt(L C)), 59 MHz for ``fvf_ab`` with 150 pF, so the error of each event stays near q / C for the first nanoseconds of the slot. The bookkeeping with an inductance shows what the loop must reach (``python -m vibrix.sizing.reference_study --taps ideal --inductance-nh L``).

============ ===== ===== ===== ===== =====
R_s, 150 pF  2 nH  5 nH  10 nH 20 nH 40 nH
============ ===== ===== ===== ===== =====
5 ohm        0.028 0.064 0.355 0.486 0.624
8 ohm        0.076 0.091 0.244 0.372 0.325
12 ohm       0.149 0.164 0.224 0.323 0.340
17 ohm       0.194 0.204 0.236 0.297 0.332
============ ===== ===== ===== ===== =====

VR_P needs about 5 nH with R_s near sqrt(L / C), 5 to 8 ohm. At ss_hot the devices give about 15 mS of gm per mA, and within the 175 uA that the current row leaves, L stays at 15 to 20 nH at ss_hot. The recorded attempts, each at all three corners with 150 and 200 pF:

===================================== ========== ============== ============ ============ ===========
Attempt                               Current,   L, tt / ss_hot 150 pF, LSB  200 pF, LSB  Least
                                      uA         / ff_cold, nH                            margin, deg
===================================== ========== ============== ============ ============ ===========
``fvf_ab``                            119.5      45 / 72 / 33   0.333        0.272        50.6
``fvf_ab_wide``, scaled into the room 171.2      25 / 38 / 19   0.327        0.267        59.7
``fvf_mirror``                        171.3      13 / 20 / 11   0.287        0.237        54.1
``fvf_mirror_ab``, driven sink        166.1      14 / 16 / 19   0.314        0.237        48.4
``fvf_mirror_cascode``                171.2      15 / 40 / 11   0.408        0.281        27.8
``fvf_mirror_double``                 332.2      8 / 12 / 7     0.253        0.209        42.0
``fvf_mirror_triple``                 493.0      6 / 9 / 5      0.207        0.184        33.3
===================================== ========== ============== ============ ============ ===========

The current is the largest over the corners and the errors are the worst over the corners. The last two are outside the current row and miss the 45 deg margin, and they show that L falls only about as the current to the power -0.75. By that trend, which was not simulated, 5 nH at ss_hot would take about 1 mA.

The choice without compensation
-------------------------------

No candidate holds the references' 0.15 LSB share inside the current row. This part of the study kept the best combination that holds the current row and the area row. The section VR_P charge compensation chose again with the bank in place, and the spec now holds that choice.

=========================== ==========================================================================
Part                        Choice
=========================== ==========================================================================
VR_P buffer                 ``fvf_mirror``, a flipped follower whose drain drives a mirrored nfet push,
                            about 171 uA with its bias; as its ss_hot fit, 24.2 ohm in
                            series with 19.6 nH
VR_P decoupling             150 pF, pfet in accumulation under both MIM layers
Tap drive                   the plan's 11 kohm string, 20 pF of pfet from each tap to VSS, and both MIM
                            layers above those pfets as a 25 pF bridge between VR_AD and VR_CM
Reset                       on the fine VR_P, which the push sources; no coarse reference
Sampling phase              20 ns, as planned
=========================== ==========================================================================

=========================================== ============ ============ ============
Figure                                      tt           ss_hot       ff_cold
=========================================== ============ ============ ============
VR_P alone, transistor probe, LSB           0.268        0.287        0.242
VR_AD and VR_CM alone, tap probe, LSB       0.043        0.046        0.040
All three, bookkeeping with the fit, LSB    0.257        0.278        0.233
All three after a long run, bookkeeping     0.258        0.280        0.234
=========================================== ============ ============ ============

The bookkeeping row takes each corner's R_s and L and the string's resistance at that corner, 11000, 13166 and 9187 ohm. VR_P's worst lies at slot 2 and the taps' at slot 10, so together they stay close to VR_P alone. With 0.28 LSB from the references and 0.10 LSB for the switches, the settling row of 0.25 LSB cannot hold with this design. The tap drive alone holds its part. With 200 pF on VR_P the references would leave 0.22 LSB, at 0.0532 mm2 for the front end, over the area row.

Current and area
~~~~~~~~~~~~~~~~

The front end's own currents come from the sizing report (section Reference architecture). The buffer's and the string's come from the probes.

=============================== ======== ======== ========
Load, uA                        tt       ss_hot   ff_cold
=============================== ======== ======== ========
VR_P buffer with its bias       170.0    165.8    171.3
String                          50.0     41.8     59.9
Charge drawn by the array       17.7     17.7     17.7
Bootstrapped switches           15.2     15.2     15.2
Drivers                         27.0     27.0     27.0
Sum                             279.9    267.5    291.1
=============================== ======== ======== ========

The sum holds the 300 uA row with 8.9 uA to spare at ff_cold. The front end's own loads are the same estimate at every corner.

The decoupling takes 0.0134 mm2 for VR_P and 0.0074 mm2 for the two taps' pfets, with the bridge over them, 0.0208 mm2 of gate and MIM in all. With the plan's 0.028 mm2 for the array, drivers, bootstrap and buffer, the front end comes to 0.0488 mm2 against the 0.05 mm2 area row. The drawn decoupling may therefore exceed its gate and MIM area by 5.8% for contacts, wells and guard rings, which a drawn tile must show.

What would close the gap
~~~~~~~~~~~~~~~~~~~~~~~~

The VR_P charge of each step is known from the decisions before the step, so it can be cancelled at its source. The section VR_P charge compensation below designs that bank, and its figures, each with its run, replace the first estimate that this section gave with an ideal compensating charge.

VR_P charge compensation
------------------------

The top plates float during the conversion, so the charge that a step moves through VR_P is fixed by the decisions up to and including that step. A bank of MIM cells on VR_P can therefore supply or absorb that charge in the step's own slot, and the buffer sees only what the bank leaves. The plan's target is 0.10 LSB or less for the three references together by bookkeeping at every corner and crossing, and 0.12 LSB in a transistor probe. This section designs the bank, chooses the buffer, the decoupling and the string again with the bank in place, and checks the result with the kit's devices. No cell is drawn here.

The bank
~~~~~~~~

Every charge of the bank scales with VR_P, as the array's does, and no cell is charged from VDD (design review, finding 22).

=========== ========================================================================================================
Cell        Operation
=========== ========================================================================================================
Sink        One unit with its bottom plate on VSS. The reset switch holds its top on VSS during sampling and until the
            cell is selected. At the close the reset switch opens and the select switch joins the top to VR_P, and the
            cell takes C VR_P. At the next sampling phase the select switch opens and the reset switch closes again.
Source      Two units. The lower unit's bottom plate is on VSS and the upper unit's top plate is wired to VR_P. During
            sampling S1 ties the lower unit's top to VR_P and S2 the upper unit's bottom to VSS, so both charge to VR_P
            in parallel. When the cell is selected, S1 and S2 open 0.1 ns before the close and S3 joins the lower
            unit's top to the upper unit's bottom. The two units then stand in series between VSS and VR_P, their
            middle falls to VR_P / 2, and the cell gives C VR_P / 2. At the next sampling phase S3 opens and S1 and S2
            close, which draws C VR_P from VR_P.
=========== ========================================================================================================

The plan lets the upper unit's top rise to 2 VR_P and then joins it to VR_P. The charge is the same either way. With the top wired to VR_P, no node of the cell rises above VR_P and only S1 of each source cell switches on VR_P, so the design review records this as a change of the architecture. Each unit is the array's 3.0 um cap_mim_m3_1, so the kit's capacitor corner moves the array and the bank alike. Every switch is an nfet_01v8 of 0.42 / 0.15 um, and the selected cells close 0.4 ns into the slot, with the step's own first event. Each compensated slot has cells of its own, and its cells stay closed until the next sampling phase.

``vibrix.sizing.compensation`` makes the selection table. For every compensated slot and every decision prefix it takes the charge that the array moves through VR_P from the sizing code's walk of the decision tree, and closes the sink and source cells whose charge comes nearest. On a tie it takes the fewest cells, and then the fewest source cells. A cell's charge includes half the gate charge of one switch, which a sink's reset switch dumps on its unit as it opens and VR_P then refills, and which a source's S1 dumps into VR_P as it opens. The table is made at tt, at VR_P 0.55 V and with the top-plate parasitic that the linearity bench measured on the extracted array. You print it, the remainder of every slot at every condition and the worst error at each with::

    .venv/bin/python -m vibrix.sizing.compensation

At another condition the table stays as it was made, and the bookkeeping takes that condition's parasitic, MIM unit, VR_P and switch charge. What remains of each slot is the table's quantisation, the spread of Cp and the switch charge. The bookkeeping then runs the reference study's network with the remainder in place of the array's charge, adds each used source cell's recharge and each used sink's opening to the reset, and takes the worst over every pair of first and second paths.

Inputs
~~~~~~

Three generated files feed the bookkeeping. Each names its command in its first lines.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - File
     - Contents
     - Made by
   * - benches/studies/top_parasitic.toml
     - the top-plate parasitic of the extracted ``cdac_array``, the mean of the larger side over each corner's 40 linearity samples: 2.28%, 1.94% and 2.70% at tt, ss_hot and ff_cold
     - ``python -m vibrix.sizing.compensation --parasitics-from build/signoff/frontend/spec/linearity`` after ``make check`` of this release
   * - benches/studies/gate_charge.toml
     - the gate charge per um of a driver, a sampling and a bank switch, and the capacitance of one MIM unit (19.845, 23.482 and 16.613 fF at tt, ss_hot and ff_cold), at every condition
     - ``python benches/studies/gate_charge.py``
   * - benches/studies/buffer_fits.toml
     - R_s and L of each buffer candidate, its current and the string's, and its phase margins, at every condition and string resistance
     - ``python benches/studies/buffer_probe.py --candidates fvf_ab,fvf_mirror --conditions`` (all nine) ``--string-scale 1,2,4 --fits benches/studies/buffer_fits.toml``

The conditions are the three corners and the plan's crossings. The replica that sets VR_P is not designed yet, so the last two put VR_P at the ends of the plan's 0.5 to 0.6 V range, at the supply where each end does the most harm. The top-plate parasitic of each crossing is that of the corner with its capacitor corner.

================= ================== ======== ======== ======
Condition         Fets, passives     VDD, V   Temp, C  VR_P, V
================= ================== ======== ======== ======
tt                tt, nominal        1.8      27       0.55
ss_hot            ss, high           1.62     125      0.55
ff_cold           ff, low            1.98     -40      0.55
ss_cold           ss, high           1.62     -40      0.55
ff_hot            ff, low            1.62     125      0.55
ss_passives_low   ss, low            1.62     125      0.55
ff_passives_high  ff, high           1.98     -40      0.55
ff_cold_vr_p_low  ff, low            1.98     -40      0.50
ss_hot_vr_p_high  ss, high           1.62     125      0.60
================= ================== ======== ======== ======

The MIM unit is 18% larger at the high capacitor corner and 16% smaller at the low one. The array's and the bank's charges scale with it, while the LSB, a ratio of capacitances, stays. The reference study's bookkeeping took every charge at the typical unit, so its figures at ss_hot sit about 18% low against the ones here.

The kit's mode of ngspice
~~~~~~~~~~~~~~~~~~~~~~~~~

The buffer, charge and bank probes run ngspice in the kit's compatibility mode, ``ngspice -b -n -D ngbehavior=hsa``, which the kit's own start-up file and the signoff runs use as well. In ngspice's default mode a device of several fingers reads other model parameters than the same fingers drawn one by one. ``tests/cases/charge_probe/fingered_sink.sp`` biases one nfet_01v8 of 28 fingers of 2/0.5 um against 28 single fingers at the same gate and drain. In the default mode the fingered device carries 7.87 uA against 17.10 uA, and in the kit's mode both carry 17.102 uA. ``test_fingered_device_matches_single_fingers`` in ``tests/test_charge_probe.py`` holds the two within 0.5% (design review, row B1).

Most devices of the buffers have several fingers, so in the default mode the probes ran every buffer at another operating point than the kit's. The buffer probe's fits, the bookkeeping and the choice below, and the bank probe of the chosen design were run again in the kit's mode. For ``fvf_mirror`` with the string at four times its resistance, the design that this section chooses, the fits in ``benches/studies/buffer_fits.toml`` (made by the command in its header) moved as follows.

=================================== ======================= =======================
Figure, tt / ss_hot / ff_cold       Default mode            Kit's mode
=================================== ======================= =======================
Buffer current with its bias, uA    170.0 / 165.8 / 171.2   147.1 / 153.0 / 139.3
R_s of the fit, ohm                 17.06 / 28.32 / 13.63   21.50 / 31.41 / 17.07
L of the fit, nH                    15.44 / 23.71 / 12.96   19.66 / 28.30 / 17.03
Least phase margin, 100 to 500 pF   62.6 / 73.4 / 57.1 deg  67.7 / 73.9 / 62.4 deg
=================================== ======================= =======================

The buffer draws less current in the kit's mode and its output has more R_s and L, so the chosen design takes less current and leaves more error than it did. The spec's ``[buffer]`` holds the fit at ss_hot, 31.4 ohm in series with 28.3 nH. The sections of this study before VR_P charge compensation ran in the default mode and were not run again, so their figures stay as they were. The kit-mode run of the bank probe measured the cell charges of the section The cells against the kit's devices again, to the last digit of that table.

Hand checks
~~~~~~~~~~~

``tests/test_compensation.py`` checks two slots by hand, each to 0.5 fC.

* Slot 1 at Cp = 8% and VR_P 0.55 V: the MSB step moves TP by 16 Cu VR_P / (142 Cu x 1.08) and leaves 31 Cu on TP and 63 Cu on TN on VR_P, so the array returns 72.879 fC. A sink takes C VR_P and half the gate charge of a 0.42 um switch, 11.290 fC, and six of them leave -5.140 fC, which is the table's remainder.
* Slot 2 on the path ``++`` at VR_P 0.6 V: the B3r step draws 120.0 fC at 0.55 V, 130.909 fC at 0.6 V. A source gives C VR_P / 2 less half a switch's gate charge, 5.744 fC. The table's 24 sources leave -6.935 fC by hand, and the code gives -6.960 fC.

The cells against the kit's devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/studies/compensation_bank.sp`` holds the two cells with the kit's devices and ideal gate drivers, and ``benches/studies/bank_probe.py --cell-charge`` closes one sink and one source on an ideal VR_P and integrates its current. The run is ``bank_probe.py --events EVENTS --conditions all --cell-charge`` on the chosen design's event files.

================= ================ ================ ================ ================
Charge, fC        Sink, probe      Sink, model      Source, probe    Source, model
================= ================ ================ ================ ================
tt                11.080           11.290           -5.175           -5.082
ss_hot            13.235           13.229           -6.217           -6.143
ff_cold           9.115            9.579            -4.252           -4.126
ss_hot_vr_p_high  14.462           14.396           -6.812           -6.738
ff_cold_vr_p_low  8.230            8.758            -3.823           -3.702
================= ================ ================ ================ ================

The model lies within 2% of the devices at tt and ss_hot and within 6% at the fast corners, where the sink's select switch draws more channel charge as it closes. The first model took the sink's charge less half a switch's gate charge, as the turn-on of the select switch alone would give, and the cell-charge run showed the opposite sign (design review, row C3). At the next sampling phase the sink gives back 0.23 to 0.38 fC as its select switch opens, and a source recharges with 10.866 fC at tt against the 10.915 fC of C VR_P.

How many slots
~~~~~~~~~~~~~~

For each design the bank covers slots 1 to k with the fewest cells that let every prefix take its nearest selection, and k grows from 1 until the three corners hold 0.10 LSB. With the chosen buffer, decoupling and string below, ``python -m vibrix.sizing.compensation --grid --conditions tt,ss_hot,ff_cold`` prints the following.

============= ====== ======= ======= =======
Slots 1 to k  Units  tt, LSB ss_hot  ff_cold
============= ====== ======= ======= =======
1             7      0.352   0.487   0.265
2             83     0.314   0.522   0.227
3             107    0.196   0.305   0.145
4             127    0.105   0.160   0.079
5             142    0.067   0.088   0.054
6             152    0.067   0.086   0.054
7             159    0.067   0.085   0.054
============= ====== ======= ======= =======

Slots 6 and 7 move about 12 fC and 6 fC at most and add nothing that matters, because the worst then lies at slot 10 on the taps. The bank of slots 1 to 5 holds 22 sink and 60 source cells, 142 units, and the slot 2 sources alone take 76 of them. The sizing report, section VR_P charge compensation, prints the table with every prefix.

Buffer, decoupling and string chosen again
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m vibrix.sizing.compensation --choose`` gives the fewest-slot bank of both buffers with 100 and 150 pF and with the string at one, two and four times its resistance. The current is the largest of the three corners, each at its own supply, and books the bank's sink charge and source recharge on top of the array's drawn charge, which bounds it from above. The area adds the bank, with its dummy ring, a guard ring and an estimate of 12 um2 a cell for its switches, to the plan's parts and the decoupling.

================ ===== ====== ====== ====== =========== ============ ========= ========= ============
Buffer           C, pF String Slots  Units  Worst, LSB  Fit changed, Current,  Area, mm2 Probe, worst
                                                        LSB          uA                  of corners
================ ===== ====== ====== ====== =========== ============ ========= ========= ============
``fvf_ab``       100   1x     none   159    0.1347      0.2766       237.9     0.0516
``fvf_ab``       100   2x     6      152    0.0933      0.2961       207.5     0.0516
``fvf_ab``       100   4x     6      152    0.0919      0.2445       194.8     0.0516
``fvf_ab``       150   1x     5      142    0.0993      0.1533       236.6     0.0552
``fvf_ab``       150   2x     none   159    0.1102      0.2337       208.1     0.0561
``fvf_ab``       150   4x     none   159    0.1305      0.2808       195.5     0.0561
``fvf_mirror``   100   1x     no fit
``fvf_mirror``   100   2x     5      142    0.0948      0.1030       250.4     0.0507
``fvf_mirror``   100   4x     5      142    0.0999      0.1082       240.0     0.0507
``fvf_mirror``   150   1x     no fit
``fvf_mirror``   150   2x     5      142    0.0778      0.0867       250.4     0.0552
``fvf_mirror``   150   4x     5      142    0.0880      0.0975       240.0     0.0552    0.0907
================ ===== ====== ====== ====== =========== ============ ========= ========= ============

Where no bank of up to seven slots holds the target, the row gives the seven-slot bank. With the plan's string the buffer probe finds VR_P at 0.3 mV instead of 0.55 V in the operating point of ``fvf_mirror`` at ss_hot, so that buffer has no fit there and the bookkeeping skips it. The probe ran the chosen design, at the three corners on its eight event files (section The chosen design).

A design that holds the target only at its fitted R and L is not enough. The fit lies within about 5% of the transistor probe, and about 5 fF of wiring on the follower's drain raises L by about 25%, so each design must also hold 0.10 LSB with R or L 20% lower or 25% higher (the last column). ``fvf_ab`` holds the target as fitted in three designs, and with 100 pF and the four-times string it takes the least current of the study, 194.8 uA. With its fit changed every ``fvf_ab`` design reaches 0.15 LSB or more, and whether it holds as fitted changes from one decoupling or string to the next. Its figure rests on where its ringing falls against the slot ends, so it is not chosen (design review, row C1).

Of the designs that hold with their fit changed, the least current is ``fvf_mirror`` with 150 pF and the string at four times its resistance. With 100 pF and the same string, 25% more R gives 0.1082 LSB. The spec's ``[buffer]`` and ``[compensation]`` sections hold this design. Its string of 44 kohm takes 12.5 uA at tt instead of 50 uA, and its taps' time constants grow four times, so the worst now lies at slot 10 on VR_AD and VR_CM.

The chosen design
~~~~~~~~~~~~~~~~~

The bookkeeping rows come from ``python -m vibrix.sizing.compensation --conditions tt,ss_hot,ff_cold,ff_hot,ss_passives_low,ff_passives_high,ff_cold_vr_p_low,ss_hot_vr_p_high``. The probe rows come from ``bank_probe.py --events build/studies/bank_events_kit --candidates fvf_mirror --decoupling-pf 150 --string-scales 4 --conditions all --folder build/studies/bank_kit`` on the design's event files, written by ``python -m vibrix.sizing.compensation --probe-events build/studies/bank_events_kit``. The files are the study's five pairs of paths and the worst pair of each corner with the bank, eight in all. The probe runs ``fvf_mirror`` from ``vrp_buffer.sp`` with its ideal bias and servo, 150 pF, the string of 44 kohm with 20 pF on each tap and the 25 pF bridge, the array's charges as current pulses scaled by the condition's VR_P and MIM unit, and every cell of the bank as the kit's devices.

================= ============== ============== ============
Condition         Bookkeeping,   Probe, worst   Slot of the
                  LSB            of 8 files     worst
================= ============== ============== ============
tt                0.0671         0.0669         10
ss_hot            0.0880         0.0907         10
ff_cold           0.0538         0.0536         10
ss_cold           no fit         not run
ff_hot            0.0614         0.0666         10, probe 7
ss_passives_low   0.0594         0.0613         10
ff_passives_high  0.0794         0.0790         10
ff_cold_vr_p_low  0.0538         0.0535         10
ss_hot_vr_p_high  0.0924         0.0967         10
================= ============== ============== ============

The design holds 0.10 LSB by bookkeeping and 0.12 LSB in the probe at every corner and at every crossing but ss_cold. There both buffers starve. In the default mode the follower's drain, which drives a pfet gate, sat only 52 to 84 mV above VR_P at ss, 1.62 V and -40 C, so the follower left saturation, and with the 44 kohm string the fit of ``fvf_mirror`` was 86 ohm and the bank probe gave 1.70 LSB. A first run of the probe, with the plan's string and every cell left open, gave 1.14 LSB on the pair ``full_scale_up``, so the buffer misses there with or without the bank, whose recharge adds about 40% to the reset's 0.70 pC. In the kit's mode ``fvf_mirror`` with the 44 kohm string keeps 156.5 ohm at 1 MHz and 155.7 ohm at 100 MHz, so no series L fits (the failure entries of ``buffer_fits.toml``). Neither the bookkeeping nor the bank probe runs there, and the probe's eight runs at ss_cold stop for want of a fit. The buffer cell must give its follower headroom at slow and cold, for example by a lower VR_P there, which the plan allows, and the crossing stays listed (design review, row C2).

At tt the probe's start from ngspice's own operating point aborted with a timestep too small at the buffer's pfet bias node, so every tt run started from VR_P set at its level. The other conditions started from ngspice's own operating point.

Over the eight crossing and corner conditions other than ss_cold, the probe and the bookkeeping read 640 slot ends of the chosen design. Of the 126 slot ends where the probe reads 0.05 LSB or more, 121 agree within 20%. The other five lie in slot 1 at ss_hot_vr_p_high, where the probe reads 0.055 to 0.065 LSB against 0.030 to 0.033 LSB by bookkeeping. Of the rest, 351 differ by more than 20%, all but 65 of them in slots 1 to 5, and by 0.025 LSB at most. There the remainder is a few fC, while the array's pulse and the cells' charge, up to 190 fC each, reach VR_P with different shapes, the array's as a 0.2 ns current pulse and the cells' through their switches. The buffer rings on the difference, which the bookkeeping nets at one instant. In the default mode the net charges agreed: on the pair ``-------+++`` then ``----------`` at ss_hot with 100 pF, the probe's cells leave 1.59, -4.63, -3.83, 1.72 and -0.56 fC in slots 1 to 5 against 1.55, -2.94, -3.65, 1.70 and -0.57 fC by bookkeeping.

In the default mode the bank probe also recorded, at the three conditions with VDD at 1.98 V, the largest voltage between any two terminals of every bank device over the whole run (``bank_probe.py ... --conditions ff_cold,ff_passives_high,ff_cold_vr_p_low --voltage-check``). By design no switch of a cell drives a node outside VSS to VR_P. Every one of the 24 runs read 1.9808 to 1.9820 V, above the 1.98 V that the plan allows, always between the gate and drain of S2 of a source cell that the path leaves unused. At the reset VR_P falls at about 43 mV/ns, the upper unit couples that fall into its bottom node, and S2, whose gate sits at VDD, holds that node 1 to 2 mV below VSS for about 0.2 ns. A wider S2 only shrinks the dip, so the miss stays listed (design review, row C5).

Current and area with the bank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sizing report, section VR_P charge compensation, books the current at each corner's own supply.

==================================== ======== ======== ========
Load, uA                             tt       ss_hot   ff_cold
==================================== ======== ======== ========
VR_P buffer with its bias            147.1    153.0    139.3
String of 44 kohm                    12.5     10.4     15.0
Charge drawn by the array            17.8     21.0     14.9
Bootstrapped switches                15.2     13.6     17.0
Drivers                              27.0     23.3     31.0
Bank sink charge                     3.2      3.8      2.7
Bank source recharge                 9.3      11.0     7.8
Bank switches and their inverters    4.7      4.0      5.6
Sum                                  236.7    240.0    233.2
==================================== ======== ======== ========

The bank costs 16 to 19 uA, three to four times the plan's estimate, because a source cell gives C VR_P / 2 for two units and draws C VR_P again at the next sampling phase. In the default mode the same design with the plan's string booked 310.0 uA at ff_cold and missed the 300 uA row, which is why the string grew (design review, finding 23). In the kit's mode that design has no fit at ss_hot, and the four-times string still takes the least current of the designs that hold.

The bank's 142 units with their ring and switches take 0.0064 mm2, against the plan's 0.002 mm2. The review's estimate of 31 units counted a source cell's charge per unit as a sink's, while a source gives a quarter of it per unit of MIM (design review, finding 24). With 150 pF the front end comes to 0.0552 mm2 against the 0.05 mm2 area row, a stretch row. 100 pF would give 0.0507 mm2 and lose the margin to a 25% higher R.

The reference buffer cell
-------------------------

The cell ``reference_buffer`` draws the chosen ``fvf_mirror`` with kit devices only. The probe's ideal bias current and the ideal servo on the follower's gate give way to a beta multiplier, a pfet copy of its current into the nfet mirror's reference, and a replica stack that sets VG. The core keeps the probe's sizes, except the pfet mirror that feeds the follower's drain. Its ratio is 8 rather than the deck's 14, which leaves more of the sink's current in the push device, where it lowers the output impedance. The user guide, section The reference buffer, describes the cell and gives the bench's figures at the three corners.

Second simulation at tt
~~~~~~~~~~~~~~~~~~~~~~~

Each figure of the reference bench at tt is compared below with the buffer probe of the same design, or with a hand calculation where the probe has no such figure. The extracted figures come from ``signoff run signoff/frontend.toml -v``, the schematic figures from ``python benches/studies/reference_crossings.py --schematic --conditions tt``, and the small-signal figures of the hand calculations from an operating point of the schematic at tt.

=============================  =========  =========  ==================================================  =====
Figure                         Extracted  Schematic  Probe or hand calculation                           Ratio
=============================  =========  =========  ==================================================  =====
VR_P, V                        0.5576     0.5576     0.55, the probe's servo                             1.014
Supply, uA                     144.1      144.1      147.06, probe; 147.0 by hand, 28 times the          0.980
                                                     reference's 4.69 uA and 15.7 uA of bias
Impedance at 1 MHz, ohm        23.09      23.08      21.50, the probe's R_s; 24.5 by hand,               1.074
                                                     1 / (gm_f R_d G) with 0.703 mS, 45.0 kohm, 1.29 mS
Impedance at 100 MHz, ohm      32.41      25.54      24.79, the probe's fit                              1.307
Overshoot into 100 pF, %       21.93      2.64       2.8, a second-order loop at the probe's 67.7 deg    7.8
Start-up, ns                   3425       3332       3160 by hand, see below                             1.08
Phase margin into 100 pF, deg  none       71.2       67.7, probe                                         1.05
=============================  =========  =========  ==================================================  =====

The ratio is that of the extracted figure, or of the schematic's where the extracted cell has none, to the probe's or the hand figure. The start-up by hand waits for the supply to pass 1.4 V, the beta multiplier's nfet and pfet VGS together, at 0.78 us. The replica's 4.16 uA then charge the 3.4 pF on VG for 0.78 us, until the gate filter's 100 kohm carries all of it, and VG settles to within 1% with a time constant of 0.37 us in 1.6 us more. The schematic agrees with the probe within 7% in every figure that the probe has, and with the hand calculations within 19%, which would catch a factor of 2 or a swapped sense. The extracted cell departs from it in the two figures that the follower's drain sets. Its 13.8 fF of wiring raise the impedance at 100 MHz by 27% over the schematic, and the overshoot from 2.6 to 22%, which belongs to about 46 deg in a second-order loop. Without that wiring the extracted cell gives 1.071 times the probe's impedance and 7.0% overshoot (``buffer_variants.py``, variant ``without_drain_wiring``). The study's limits already named this wiring as the probe's weak point. The design review gives it as finding B3, and the records Reference impedance, attempts 1 to 3, give the three attempts to win the impedance back.

Mismatch
~~~~~~~~

The first replica stack, with 1 uA through a replica of 0.25 um2 of gate, gave VR_P a sigma of 17.7 mV over 40 samples at tt, and 0.607 V at mean plus three sigma. The stack now has four times the devices and the current, with a quarter of the level shift, which keeps VR_P at the corners. Its lower impedance alone sped VG's recovery after the load step into the bench's 100 ns window, and in a scratch run of ``signoff sim signoff/frontend.toml reference reference_loop reference_mismatch`` the overshoot rose to 25.1% at tt and 27.0% at ff_cold. A gate filter of about 100 kohm between the replica and VG slows that recovery again, and the overshoot returns to the first stack's. The full sign-off run gives VR_P a sigma of 13.5 mV, 0.5133 to 0.5941 V at three sigma, and the buffer's current a sigma of 19.6 uA (bench ``reference_mismatch``, design review, finding B5).

The plan's crossings
~~~~~~~~~~~~~~~~~~~~

``python benches/studies/reference_crossings.py --conditions tt,ss_cold,ff_hot,ss_passives_low,ff_passives_high,ff_cold_vr_p_low,ss_hot_vr_p_high`` ran the reference bench on the extracted cell and the loop bench on the schematic at the plan's crossings, with the corner library of this study and signoff's start-up file. At tt it gives the sign-off run's figures to the last digit. The cell sets VR_P itself, so the two conditions that the compensation study ran at VR_P 0.5 and 0.6 V are the corners ff_cold and ss_hot again, and only their ratios differ, because they take the probe's fits at those conditions. The probe has no fit at ss_cold, so that row has no ratios.

================  =======  ==========  ============  ============  ==============  ===========  ============  ============  ===========
Condition         VR_P, V  Supply, uA  Supply ratio  Z 1 MHz, ohm  Z 100 MHz, ohm  Z 100 ratio  Overshoot, %  Start-up, ns  Margin, deg
================  =======  ==========  ============  ============  ==============  ===========  ============  ============  ===========
ss_cold           0.6031   104.6       none          465.8         454.1           none         0.0           6799          102.5
ff_hot            0.4689   195.0       1.363         27.78         35.83           0.920        8.99          2953          77.3
ss_passives_low   0.5651   213.7       1.397         26.64         34.10           0.969        8.24          2947          76.9
ff_passives_high  0.5520   106.1       0.761         25.59         38.03           1.842        23.20         3874          70.8
ff_cold_vr_p_low  0.5663   146.9       1.063         19.14         24.98           1.236        23.56         3183          70.5
ss_hot_vr_p_high  0.5456   154.2       1.002         29.72         43.87           1.103        15.28         3584          73.9
================  =======  ==========  ============  ============  ==============  ===========  ============  ============  ===========

Two crossings fail rows that hold at the corners, and the current spreads far wider than at the corners. All three findings stay listed in ``signoff/pending`` rather than mended. The impedance ratio, a stretch row that misses at every corner, reaches 1.84 with fast fets, high passives, 1.98 V and -40 C, where the buffer's current is least.

* At ss, 1.62 V and -40 C the follower's drain sits 0.03 V above VR_P in a scratch run of the schematic's operating point, so the loop has no gain. The impedance reads 466 ohm and VR_P 0.6031 V, just past 0.6 V. The start-up takes 6.8 us, inside 10 us, where the first replica stack took 11.1 us. The buffer probe starved there too (design review, finding C2).
* At ff, 1.62 V and 125 C VR_P falls to 0.469 V. In scratch runs of the schematic's operating point with the first replica stack, the level diode's VGS falls by 67 mV against tt, and the follower's VGS exceeds the replica's by 105 mV against 79 mV at tt, so the replica does not track the follower across both. In the same scratch runs, a replica of 0.5 um length, or a larger level shift with a wider replica, held the six conditions where the loop works inside 0.5 to 0.6 V, at 0.513 to 0.595 V for the first. Each did so only with VR_P near 0.59 V at tt, where the mismatch alone, 13.5 mV at one sigma, would carry it past 0.6 V, so the cell keeps VR_P centred at the corners and lists the crossing.
* The beta multiplier's current rises with temperature and falls with the resistor's corner, so the buffer draws 106.1 to 213.7 uA over the crossings, 1.40 times the probe's at ss with low passives and 125 C. No row holds the buffer's current at a crossing, and the front end's current row will carry it.

Limits of this study
--------------------

* The probes use ideal decoupling capacitors, ideal bias currents and an ideal servo for the follower's gate. The follower's drain node has no layout capacitance. About 5 fF of wiring would raise ``fvf_mirror``'s L by about 25%.
* The buffer probe holds the taps ideal and the tap probe holds VR_P ideal. Only the bookkeeping joins them.
* The probes run two conversions on five pairs of paths. The bookkeeping covers every pair, and a long run of one path, as a linear network.
* No mismatch or Monte Carlo was run, and the crossings were run only for the compensation. The coarse reference's replica would spread its gap by about 4.8 mV at three sigma by Pelgrom's law, which was not simulated.
* The supply current of the drivers, the bootstrapped switches and the bank's switches is C V f with a gate charge from ``benches/studies/gate_charge.sp`` and an inverter of the same charge per gate, not a simulation of drawn drivers. The first part of the study took it at tt, the compensation at each corner.
* The decoupling area uses the densities of the decoupling density study and takes each part at its own worst corner.
* The bank probe drives the cells' gates from ideal sources with 0.1 ns edges and 0.1 ns of break before make, and the array's charge as current pulses. The cells carry no wiring or well capacitance, and the bank's area takes 12 um2 a cell for its switches as an estimate.
* The compensation study takes VR_P at 0.55 V at every corner and at 0.5 and 0.6 V at two crossings, because the servo of the buffer probe stands for a replica that is not designed yet.
* The bank's current books its charge on top of the array's, an upper bound. No mismatch of the bank's units was run. By hand, a unit's sigma of 0.149% moves the 38 sources of slot 2 by about 0.04 fC at one sigma, which was not simulated.

Files
-----

================================================= ============================================================
File                                              Contents
================================================= ============================================================
vibrix/sizing/reference_study.py                  the bookkeeping, the grid and the event files
vibrix/sizing/supply.py                           the front end's own supply currents
benches/studies/reference_corners.lib             fet, resistor and capacitor corners joined
benches/studies/charge_probe.py                   event files to current pulses, slot-end errors in LSB
benches/studies/switch_level.py                   switch-level deck of the whole array
benches/studies/vrp_buffer.sp, buffer_probe.py    VR_P buffers and their probe
benches/studies/coarse_reset.sp, coarse_probe.py   coarse reset reference and its probe
benches/studies/taps_probe.py                     tap drives on the kit's string
benches/studies/gate_charge.sp, gate_charge.py    gate charge of a driver, a sampling and a bank switch, and one
                                                  MIM unit, at every condition of the compensation study
vibrix/sizing/compensation.py                     the bank's selection table, its bookkeeping, current, area and
                                                  choice, and its event files
benches/studies/compensation_bank.sp              the bank's sink and source cells with the kit's devices
benches/studies/bank_probe.py                     the bank with a buffer, the string and the taps on event files
benches/studies/buffer_fits.toml                  buffer fits at every condition, from ``buffer_probe.py --fits``
benches/studies/gate_charge.toml                  gate charges and the MIM unit, from ``gate_charge.py``
benches/studies/top_parasitic.toml                the extracted array's top-plate parasitic, from
                                                  ``python -m vibrix.sizing.compensation --parasitics-from``
benches/studies/reference_crossings.py            the reference and loop benches of the cell at any condition
benches/studies/buffer_variants.py                the reference bench on the extracted cell with fingers added
                                                  or the drain's wiring dropped
================================================= ============================================================

Each probe's tests sit in ``tests/`` under the probe's name, and they run in ``make test``.
