* slat_tap: ties VSS to the substrate and VDD to the NWell
.SUBCKT slat_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
