* tap: a substrate tie to VSS and a well tie to VDD; no devices.
.SUBCKT tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
