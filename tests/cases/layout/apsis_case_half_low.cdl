* schematic for the layout case apsis_case_half_low (ports only; the case never reaches LVS)
.SUBCKT apsis_case_half_low A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
