* slat_tie: HI = 1, LO = 0
* Each output is driven through a channel only, never straight from a gate,
* so a tied input can't be shorted to a rail through a thin gate oxide.
.SUBCKT slat_tie HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
MN1 n1 n1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP1 HI n1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
MP2 n2 n2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MN2 LO n2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
.ENDS
