# A buffer name with a space
# field: buffer.candidate
[buffer]
candidate = "fvf mirror"
