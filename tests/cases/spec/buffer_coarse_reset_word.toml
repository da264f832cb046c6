# A coarse reset written as a word
# field: buffer.coarse_reset
[buffer]
coarse_reset = "yes"
