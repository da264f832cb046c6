Reference impedance, attempt 3: the push mirror and the driver
==============================================================

The remaining lever is G, the driver's transconductance times the push mirror's gain, at the same current. The driver works in moderate inversion (gm / Id = 13.8 /V at tt), so a larger mirror ratio or a wider driver should raise G.

What was run
------------

``python benches/studies/buffer_variants.py`` at tt, as in attempt 2. ``push_ratio_18`` adds 12 push fingers, ``push_ratio_6`` adds 2 diode fingers, ``driver_double`` adds 4 driver fingers. ``without_drain_wiring`` keeps the drawn devices and drops every wiring capacitor of ``drain``, which bounds what any layout of these devices can reach.

=========================  ==================  ==============  ==============
Variant                    Impedance ratio     z at 1 MHz,     Overshoot, %
                                               ohm
=========================  ==================  ==============  ==============
drawn                      1.307               23.09           21.9
push_ratio_18              1.284               21.65           31.8
push_ratio_6               1.439               26.06           13.3
driver_double              1.323               21.34           33.1
without_drain_wiring       1.071               22.98           7.0
=========================  ==================  ==============  ==============

Result
------

A larger ratio or a wider driver loads the push gate or the drain, and the overshoot row fails before the impedance improves. Only the bound without the drain's wiring meets 1.10, with 3% to spare. The probe had no wiring at all, and the 13.8 fF that the drawn layout puts on ``drain``, most of it between neighbouring contact columns inside the rows, take the ratio from 1.07 to 1.31.

The row therefore stands as out of reach for this buffer. It stays printed as a stretch row with these three records. Meeting it needs a buffer whose drain capacitance matters less, for example more follower current than the supply row allows over the probe, or a probe that carries the layout's wiring when the compensation study chooses the buffer.
