# wldec netlist test: drawn cells only

[[cell]]
name = "hfo_inv_3"
drawn = true

[[cell]]
name = "hfo_inv_6"
drawn = true

[[cell]]
name = "hfo_buf_3"
drawn = false

[[cell]]
name = "hfo_buf_6"
drawn = true

[[cell]]
name = "hfo_clkbuf_3"
drawn = false

[[cell]]
name = "hfo_clkbuf_6"
drawn = true

[[cell]]
name = "hfo_invhs_4"
drawn = true
