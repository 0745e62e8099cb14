* n1 reaches only the gates, nothing drives it
.SUBCKT bad_floating A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 Y n1 VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
MN1 n2 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
.ENDS
