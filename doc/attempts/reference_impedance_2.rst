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
drawn                      1.307               23.09           21.9            0.980
follower_up                1.404               27.55           9.0             0.977
sink_up                    1.146               20.40           25.7            1.104
follower_and_sink_up       1.194               23.70           11.9            1.102
=========================  ==================  ==============  ==============  ==================

Result
------

Current taken from the push device and given to the follower makes the loop steadier but raises the impedance, because G falls with the push current. More sink current helps most, but even ``sink_up`` misses 1.10 at tt, overshoots 25%, and its 16 more fingers cross the supply row already at tt, where the cell draws the least against the probe. No split of the current that the supply row allows reaches 1.10.
