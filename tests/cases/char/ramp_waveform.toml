# A straight ramp on both edges in the form of the driver waveform: 20 to 80 % in one unit and
# rail to rail in 5/3 units, so a point's input edges are the plain ramps of the figures worked
# by hand in tests/char.rs.
corner = "typ_1p20V_25C"
driver = "nokit_ramp"
load = "nothing"

[rise]
slew_ps = 100.0
capture_spread = 0.0
points = [[-0.3333333333333333, 0.0], [0.0, 0.2], [1.0, 0.8], [1.3333333333333333, 1.0]]

[fall]
slew_ps = 100.0
capture_spread = 0.0
points = [[-0.3333333333333333, 0.0], [0.0, 0.2], [1.0, 0.8], [1.3333333333333333, 1.0]]
