# A VR_AD tap at the top end of the string
# field: string.vr_ad_tap
[string]
vr_ad_tap = 8
