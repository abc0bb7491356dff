cell = "hfo_buf_6"
width_sites = 10
width_bound = 10
area_um2 = 18.144
smallest_poly_gap_nm = 380
poly_gap_rule = "the contacted pitch (Gat_a + 2 Cnt_f + Cnt_a), above Gat_b = 180 nm"
gate_area_um2 = 0.3627
diffusion_area_um2 = 2.1204
