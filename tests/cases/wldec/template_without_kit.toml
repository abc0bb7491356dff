[row]
site_width = 480
row_height = 3780
