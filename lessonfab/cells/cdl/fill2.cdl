* fill2: rails and wells only; no devices.
.SUBCKT fill2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
