# The bank switched on by a word
# field: compensation.enabled
[compensation]
enabled = "yes"
