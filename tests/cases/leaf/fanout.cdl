* two inverters on one input, Y = Z = !A, with the PMOS listed crosswise
.SUBCKT fanout A Y Z VDD VSS
*.PININFO A:I Y:O Z:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 Z A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
.ENDS
