* a made-up two-stage buffer in the form signoff extract writes
.subckt sg13g2_buf_4 X A VDD VSS
X0 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 net1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 net1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
Cw0 A net1 2.5e-16
Cw1 VDD net1 5e-16
Cw2 VSS net1 1e-15
Cw3 VDD X 6e-16
.ends sg13g2_buf_4
