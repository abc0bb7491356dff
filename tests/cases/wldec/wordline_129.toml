# the kit's facts with one bit cell more; lengths in um
bit_cells = 129
bit_cell_width = 2.81
wordline_length = 362.49
gate_count = 258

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
