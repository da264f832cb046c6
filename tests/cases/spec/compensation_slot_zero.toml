# A compensated slot before the first bit slot
# field: compensation.slots
[compensation]
slots = [0, 1, 2, 3, 4]
