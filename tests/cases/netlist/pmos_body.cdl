.SUBCKT bad_pmos_body A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 Y A VDD Y sg13_lv_pmos w=1.10u l=0.13u ng=1
.ENDS
