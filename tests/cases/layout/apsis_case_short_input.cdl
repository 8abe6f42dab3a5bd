* schematic for the layout case apsis_case_short_input (ports only; the case never reaches LVS)
.SUBCKT apsis_case_short_input A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
