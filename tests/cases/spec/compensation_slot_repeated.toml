# Slot 2 named twice
# field: compensation.slots
[compensation]
slots = [1, 2, 2, 4, 5]
