# A handover before the reset, 25 ns ahead of a 20 ns sampling edge
# field: buffer.handover_ns
[buffer]
handover_ns = 25.0
