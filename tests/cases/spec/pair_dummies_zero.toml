# A pair without its end dummies
# field: pair.dummies
[pair]
dummies = 0
