# A buffer named by a number
# field: buffer.candidate
[buffer]
candidate = 3
