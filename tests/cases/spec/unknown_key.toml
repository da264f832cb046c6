# A misspelt key
# field: array.colums
[array]
colums = 24
