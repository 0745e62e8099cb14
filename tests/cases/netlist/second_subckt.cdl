.SUBCKT bad_first VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
.SUBCKT bad_second VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
