+ VDD VSS
.SUBCKT bad_orphan VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
