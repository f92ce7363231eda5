# Coil geometry with a broken table header
[coil
outer_um = 64.0
turns = 3
