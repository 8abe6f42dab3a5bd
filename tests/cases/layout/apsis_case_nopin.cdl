* schematic for the failing layout case apsis_case_nopin (ports only; the case never reaches LVS)
.SUBCKT apsis_case_nopin A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
