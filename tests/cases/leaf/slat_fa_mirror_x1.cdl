* slat_fa_mirror_x1: S = A ^ B ^ CI, CO = MAJ(A, B, CI)
* Static mirror adder: co_n = !MAJ(A, B, CI), s_n = !(A B CI + co_n (A + B + CI)),
* each restored by an output inverter.
.SUBCKT slat_fa_mirror_x1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* CARRY
MN1 co_n A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN3 co_n CI n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN4 n2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN5 n2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 co_n A p1 VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
MP2 p1 B VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
MP3 co_n CI p2 VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
MP4 p2 A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
MP5 p2 B VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
* SUM
MN6 s_n co_n n3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN7 n3 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN8 n3 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN9 n3 CI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN10 s_n CI n4 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN11 n4 B n5 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN12 n5 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP6 s_n co_n p3 VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
MP7 p3 A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
MP8 p3 B VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
MP9 p3 CI VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
MP10 s_n CI p4 VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
MP11 p4 B p5 VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
MP12 p5 A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
* OUTPUT INVERTERS
MN13 CO co_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP13 CO co_n VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
MN14 S s_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP14 S s_n VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
.ENDS
