Reference impedance, attempt 2: the split of the sink's current
===============================================================

Above the loop's crossing the buffer's output looks like an inductor of C_d / (gm_f G), where C_d is the capacitance of the follower's drain, gm_f the follower's transconductance and G the driver's transconductance times the push mirror's gain. At tt on the schematic the follower carries 35.3 uA with gm_f = 0.70 mS, and G = 1.29 mS, so every femtofarad on the drain costs about 0.6 ohm of reactance at 100 MHz. This attempt raises gm_f and G with current, inside the supply row's 10% over the probe.

What was run
------------

``python benches/studies/buffer_variants.py`` adds fingers to the extracted cell and runs the reference deck at tt with the study's corner library. ``follower_up`` gives the pfet mirror 8 more source fingers, ``sink_up`` gives the nfet mirror 16 more sink fingers, and ``follower_and_sink_up`` does both.

=========================  ==================  ==============  ==============  ==================
Variant                    Impedance ratio     z at 1 MHz,     Overshoot, %    Supply ratio
                                               ohm
=========================  ==================  ==============  ==============  ==================
drawn                      1.307               23.06           22.1            0.959
follower_up                1.404               27.53           9.1             0.956
sink_up                    1.145               20.37           25.9            1.083
follower_and_sink_up       1.194               23.67           12.0            1.081
=========================  ==================  ==============  ==============  ==================

Result
------

Current taken from the push device and given to the follower makes the loop steadier but raises the impedance, because G falls with the push current. More sink current helps most, but even ``sink_up`` misses 1.10 at tt, overshoots 25%, and at ff_cold, where the cell already draws 1.032 times the probe's current, its 16 more fingers would cross the supply row. No split of the current that the supply row allows reaches 1.10.
