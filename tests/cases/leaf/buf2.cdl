* two inverters in a chain
.SUBCKT buf2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 n1 A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
MN1 Y n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 Y n1 VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
.ENDS
