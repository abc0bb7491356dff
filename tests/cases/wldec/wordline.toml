# the facts bitcell.py writes for the kit's SRAM; lengths in um
bit_cells = 128
bit_cell_width = 2.81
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
