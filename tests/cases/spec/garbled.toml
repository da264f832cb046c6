# A file that is not TOML
# field: file
[unit
size_um = = 3
