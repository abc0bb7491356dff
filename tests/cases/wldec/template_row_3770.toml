kit = "ihp-sg13g2"

[row]
site_width = 480
row_height = 3770
