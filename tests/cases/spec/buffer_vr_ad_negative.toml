# A VR_AD buffer with a negative output resistance
# field: buffer.vr_ad_buffer_ohm
[buffer]
vr_ad_buffer_ohm = -10.0
