# wldec netlist test: drawn cells only, with their kit neighbours

[[cell]]
name = "hfo_inv_3"
neighbours = ["sg13g2_inv_2", "sg13g2_inv_4"]
drawn = true

[[cell]]
name = "hfo_inv_6"
neighbours = ["sg13g2_inv_4", "sg13g2_inv_8"]
drawn = false

[[cell]]
name = "hfo_buf_3"
neighbours = ["sg13g2_buf_2", "sg13g2_buf_4"]
drawn = false

[[cell]]
name = "hfo_buf_6"
neighbours = ["sg13g2_buf_4", "sg13g2_buf_8"]
drawn = true

[[cell]]
name = "hfo_clkbuf_3"
neighbours = ["sg13g2_buf_2", "sg13g2_buf_4"]
drawn = false

[[cell]]
name = "hfo_clkbuf_6"
neighbours = ["sg13g2_buf_4", "sg13g2_buf_8"]
drawn = true

[[cell]]
name = "hfo_invhs_4"
neighbours = ["sg13g2_inv_4"]
drawn = true
