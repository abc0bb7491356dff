* hfo_buf_6: two inverters, the output stage six kit inverter units, the input stage two
.SUBCKT hfo_buf_6 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MN1 X net1 VSS VSS sg13_lv_nmos m=1 w=4.44u l=130.00n ng=6
MP1 X net1 VDD VDD sg13_lv_pmos m=1 w=6.72u l=130.00n ng=6
.ENDS
