cell = "hfo_invhs_4"
width_sites = 6
width_bound = 6
area_um2 = 10.8864
smallest_poly_gap_nm = 380
poly_gap_rule = "the contacted pitch (Gat_a + 2 Cnt_f + Cnt_a), above Gat_b = 180 nm"
gate_area_um2 = 0.7228
diffusion_area_um2 = 1.1464
