* both devices exactly at the widest finger, written two ways
.SUBCKT good_widest A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=1100N L=130n ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.10 l=0.13 ng=1 m=1
.ENDS
