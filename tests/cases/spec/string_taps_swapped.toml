# VR_AD and VR_CM taps swapped
# field: string.vr_ad_tap
[string]
vr_ad_tap = 4
vr_cm_tap = 5
