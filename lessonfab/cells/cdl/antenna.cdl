* antenna: an N+ diffusion diode from the substrate (anode, VSS through the row's taps)
* to A (cathode), the kit's dantenna. Hand-written schematic (not derived from the
* layout): W 0.75 um x L 0.77 um, area 0.5775 um^2, perimeter 3.04 um.
.SUBCKT antenna A VDD VSS
*.PININFO A:I VDD:B VSS:B
DD0 VSS A dantenna m=1 w=750.00n l=770.00n a=577.5f p=3.04u
.ENDS
