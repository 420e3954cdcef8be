* ntap1 and ptap1 tie the well and the substrate, and are wires to LVS
.SUBCKT amb_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
