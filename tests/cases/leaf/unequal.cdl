* Two devices of unequal width share VSS and VDD diffusions
.SUBCKT unequal A B Y Z VDD VSS
*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 Z B VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
MP1 Z B VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
.ENDS
