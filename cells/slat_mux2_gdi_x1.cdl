* slat_mux2_gdi_x1: Y = S ? A1 : A0
* Modified GDI multiplexer: the GDI pair gives m = S ? A1 : A0, and two inverters restore it to Y.
.SUBCKT slat_mux2_gdi_x1 A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
* GDI PAIR
MN1 m S A1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 m S A0 VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
* RESTORING STAGE
MN2 m_n m VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP2 m_n m VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
MN3 Y m_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP3 Y m_n VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
.ENDS
