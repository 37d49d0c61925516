* fill1: rails and wells only; no devices.
.SUBCKT fill1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
