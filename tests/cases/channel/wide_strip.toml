# Coil geometry with strips over the 2 um M8 and M9 width limit
[coil]
outer_um = 64.0
turns = 3
turn_pitch_um = 8.0
strip_width_um = 3.0
strips = 2
strip_gap_um = 1.0

[array]
pitch_um = 96.0

[feed]
length_um = 250.0
