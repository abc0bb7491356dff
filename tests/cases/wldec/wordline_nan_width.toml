# the kit's facts with a bit-cell width that is not a number; lengths in um
bit_cells = 128
bit_cell_width = nan
wordline_length = 359.68
gate_count = 256

[[gate]]
name = "MN3"
model = "sg13_lv_nmos"
width = 0.3
length = 0.13

[[gate]]
name = "MN2"
model = "sg13_lv_nmos"
width = 0.3
length = 0.13
