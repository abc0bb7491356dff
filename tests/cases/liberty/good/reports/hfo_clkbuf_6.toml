cell = "hfo_clkbuf_6"
width_sites = 10
width_bound = 10
area_um2 = 18.144
smallest_poly_gap_nm = 180
poly_gap_rule = "Gat_b"
gate_area_um2 = 0.3627
diffusion_area_um2 = 2.1204
