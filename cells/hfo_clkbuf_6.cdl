* hfo_clkbuf_6: two inverters whose rise and fall are matched at 90 fF
.SUBCKT hfo_clkbuf_6 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos m=1 w=0.86u l=130.00n ng=1
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=1.93u l=130.00n ng=2
MN1 X net1 VSS VSS sg13_lv_nmos m=1 w=3.72u l=130.00n ng=4
MP1 X net1 VDD VDD sg13_lv_pmos m=1 w=7.44u l=130.00n ng=6
.ENDS
