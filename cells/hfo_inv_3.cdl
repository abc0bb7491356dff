* hfo_inv_3: three fingers of the kit inverter's devices
.SUBCKT hfo_inv_3 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=2.22u l=130.00n ng=3
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=3.36u l=130.00n ng=3
.ENDS
