# A file cut short in the middle of a table
[[fit]
candidate = "made_up"
