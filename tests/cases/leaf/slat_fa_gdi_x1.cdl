* slat_fa_gdi_x1: S = A ^ B ^ CI, CO = MAJ(A, B, CI)
* Modified GDI adder: x = A ^ B from the XOR cell, restored to xb before it gates the
* multiplexers s_n = xb ? CI' : CI and co_n = xb ? A' : CI'. Output inverters restore S and CO.
.SUBCKT slat_fa_gdi_x1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* INPUT INVERTERS
MN1 a_n A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 a_n A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
MN2 ci_n CI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP2 ci_n CI VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
* XOR: x = B ? a_n : A
MN3 x B a_n VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP3 x B A VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
MN4 xb x VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP4 xb x VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
* MULTIPLEXERS
MN5 s_n xb ci_n VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP5 s_n xb CI VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
MN6 co_n xb a_n VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP6 co_n xb ci_n VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
* OUTPUT INVERTERS
MN7 S s_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP7 S s_n VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
MN8 CO co_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP8 CO co_n VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
.ENDS
