# A mirror without its end dummies
# field: mirror.dummies
[mirror]
dummies = 0
