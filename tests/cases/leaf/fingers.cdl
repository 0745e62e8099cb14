* Two-finger inverter: the fingers of each row are interchangeable, and MP1 is written
* source first, so a swap with MP0 also flips it
.SUBCKT fingers A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
MP1 VDD A Y VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
.ENDS
