* hfo_invhs_4: skewed inverter, strong PMOS and weak NMOS put the trip point toward VDD
.SUBCKT hfo_invhs_4 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.6u l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=4.96u l=130.00n ng=4
.ENDS
