# Two corners in the form of the locked limits file
[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rc_scale = 1.0, gap_um = 15.0, wire_scale = 1}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 0.735
temp = -10
params = {rc_scale = 0.8, gap_um = 12.0, wire_scale = 1}
