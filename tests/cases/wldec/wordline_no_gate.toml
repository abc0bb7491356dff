# the kit's facts with no gate table; lengths in um
bit_cells = 128
bit_cell_width = 2.81
wordline_length = 359.68
gate_count = 256
