# A compensated slot at the last comparison, which moves no charge
# field: compensation.slots
[compensation]
slots = [1, 2, 3, 4, 11]
