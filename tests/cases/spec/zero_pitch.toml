# A grid pitch of zero
# field: array.pitch_um
[array]
pitch_um = 0.0
