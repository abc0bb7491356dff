cell = "hfo_inv_3"
width_sites = 5
width_bound = 5
area_um2 = 9.072
smallest_poly_gap_nm = 380
poly_gap_rule = "the contacted pitch (Gat_a + 2 Cnt_f + Cnt_a), above Gat_b = 180 nm"
gate_area_um2 = 0.7254
diffusion_area_um2 = 1.3392
