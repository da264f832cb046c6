CI time
=======

CI must end within 60 minutes on a 2-core machine. This page gives the measured time of each step of ``.ci/run``, so that you can see how much of the budget the later benches may take.

Steps of .ci/run
----------------

The figures of this release come from one run of ``bash .ci/run`` on a clean clone of the commit that added the reference buffer cell, under ``taskset -c 0,1`` on 2 cores, with an empty HOME and the locked files beside the clone. Scratch runs of ngspice kept the other six cores busy during most of it, so the figures may read high. The previous release's figures come from the run of the commit that recorded the compensation study. Install, build and the test step come from the lines that ``.ci/run`` prints. The unit tests come from pytest, and DRC, LVS, extraction, the specification rows and faults from the lines of ``signoff run``. The test step holds the unit tests, ``make check-rules`` and the whole sign-off run.

=======================================  ==============  ============
Step                                     Previous        This
                                         release, s      release, s
=======================================  ==============  ============
Install (venv and pip)                   14              15
Build (sizing, GDS, schematics)          17              22
Unit tests                               119.4           176.7
DRC                                      17              93
LVS                                      24              72
Extraction                               22              72
Specification rows (all benches)         115             383
Faults                                   173             271
Whole test step                          428             885
Whole run                                459             922
=======================================  ==============  ============

DRC, LVS and extraction cover eleven cells, among them the string, the four MOS test cells, ``reference_buffer`` and ``abutment_mosaic``, whose places held 7230 devices with the buffer's copies in that run, the most of any cell. The specification rows hold the linearity bench, the two benches of the primitives, and the reference, loop and mismatch benches of the buffer. The faults take long because each one copies the project and builds it again, and ``msb_off_centroid`` also extracts the array and runs the linearity bench at every corner and sample.

This release adds the reference buffer to the layouts, the mosaic and the benches. The mosaic's copies of the buffer make DRC, LVS and extraction three to four times slower, and the reference bench's load step and start-up transients add most of the time of the specification rows. The whole run takes 15 minutes of the 60. The run was made once and not repeated on 8 cores.

Benches of the primitives
-------------------------

The table gives the time of ``signoff sim signoff/frontend.toml BENCH`` under ``taskset -c 2,3`` on this release, which includes the extraction of the cells that the bench instantiates.

============================  ===========================
Run                           2 cores, s
============================  ===========================
res_taps, tt, 40 samples      5.4
res_taps, ss_hot              4.5
mismatch, tt, 40 samples      51.2
============================  ===========================

The reference buffer's benches were timed the same way. ``reference`` at tt took 76.6 s on the cell's first placement, most of it in the start-up transient of 20 us, and ``reference_mismatch`` at tt with 40 samples took 20.2 s.

Linearity bench
---------------

The linearity bench runs one ngspice deck for each of 40 samples at each of three corners. Each deck loads the kit's models and the extracted array and makes two AC runs at one frequency. The table gives the time of ``signoff sim signoff/frontend.toml linearity --corner NAME`` under ``taskset -c 0,1`` on the release that added the bench, which includes the extraction of ``cdac_array``. They were not measured again for this release.

=======  ===================
Corner   40 samples, 2 cores
=======  ===================
tt       15.1 s
ss_hot   14.1 s
ff_cold  13.3 s
=======  ===================

Transient of the extracted array
--------------------------------

The later benches simulate the extracted array, so one 50 ns cycle of it calibrates their budget. The scratch bench ``benches/scratch/cdac_array_50ns.sp`` runs outside sign-off. It takes the netlist that ``signoff extract signoff/frontend.toml cdac_array`` writes, with its 676 MIM units and 293 wiring capacitors. It drives every bottom plate from an ideal source through the plan's steps for a path on which every decision finds TP > TN, and it samples the top plates through ideal switches. You run it from the project's root with ``ngspice -b benches/scratch/cdac_array_50ns.sp``.

=====================================  ==================
Run on one core (``taskset -c 2``)     Wall time, s
=====================================  ==================
One 50 ns cycle, 5082 time points      7.0 and 7.7
Same deck with a 2 ps transient        7.9
=====================================  ==================

Loading the kit's models and the netlist takes most of the time, and the transient of the array alone takes about 2 s or less. Two runs on all 8 cores took 7.3 and 8.8 s. The stand-in netlist of the plan took 1.4 s per cycle with the drivers static. The array with ideal drivers costs about as much, so the plan's CI estimate stands until the drivers are drawn.

The run samples 0.100 V and ends at -0.1986 V, a swing of 0.2986 V over the 639 LSB of steps. A hand calculation gives 0.2993 V with each unit at 39.69 fF plus the 5.1% that the extraction adds between its bottom plate and its own top plate, and 199 fF of parasitic on each side from 49 fF to VSS and twice the 75 fF between TP and TN. The two agree within 0.3%.
