# Coil geometry with a number given as text
[coil]
outer_um = "64"
turns = 3
turn_pitch_um = 6.0
strip_width_um = 2.0
strips = 2
strip_gap_um = 1.0

[array]
pitch_um = 96.0

[feed]
length_um = 250.0
