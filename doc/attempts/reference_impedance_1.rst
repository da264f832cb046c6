Reference impedance, attempt 1: the loop blocks on one side
===========================================================

The row ``reference_impedance`` holds the extracted buffer's bare output impedance at 100 MHz to 1.10 times the buffer probe's fit at the same corner. The first layout missed it at tt, and the cause is the capacitance of the follower's drain, the net ``drain``.

What was found
--------------

``signoff sim signoff/frontend.toml reference --corner tt`` on the first layout gave 34.66 ohm against the probe's 24.79 ohm, a ratio of 1.398, and 25.6% overshoot into 100 pF. Scratch runs of the same deck on that extracted netlist, each without the wiring capacitors of one net, showed where it comes from. Without those of ``drain`` the ratio fell to 1.08 and the overshoot to 7%. Without those of VR_P, VG, ``push_gate``, ``bias_p`` or ``bias_n`` it stayed at 1.30 or more. The first layout put the follower on the left stack and the pfet mirror and the driver on the right, so ``drain`` had a trunk on each side and a jumper across the channel, 17.4 fF of wiring in all.

What was changed
----------------

The placement now stacks every block whose exits carry the table's loop net first, on the right, and gives that net the trunk nearest the blocks. ``drain`` then has one short trunk and no jumper.

Result
------

The runs are ``signoff sim signoff/frontend.toml reference --corner C`` at each corner on the new layout, with the cell's final bias.

=========  ==================  ==============  ==================
Corner     Impedance ratio     Overshoot, %    Drain wiring, fF
=========  ==================  ==============  ==================
tt         1.307               21.9            13.8
ss_hot     1.215               15.3            13.8
ff_cold    1.240               23.6            13.8
=========  ==================  ==============  ==================

The overshoot row now holds at every corner, and the impedance row still misses. Of the 13.8 fF, 4.2 fF lie between ``drain`` and VR_P and 6.5 fF between ``drain`` and VDD, most of them inside the follower row and the pfet mirror row, where the drain's contact columns run beside the source's.
